.subckt blatap_iso IN FB OUT IB ON ONB VDD VSS

* BIAS
* All PMOS sources use 2.5 um fingers at l=4u, so the current ratios are finger counts (4 : 7 : 39).
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=4u ng=4 as=3p ad=3p ps=14.9u pd=14.9u            $ diode, carries IB
XMT TAIL IB VDD VDD sg13_hv_pmos w=17.5u l=4u ng=7 as=4.8p ad=4.8p ps=23.84u pd=23.84u   $ tail, 1.75 x IB, sets slew rate

* INPUT STAGE
* The pair sits in its own n-well near VDD, not at the tail. The body effect keeps the pair saturated down to a
* 0.3 V input while the mirror gates sit at about 1 V.
XM1 MIR FB TAIL NWELL sg13_hv_pmos w=50u l=5u ng=4 as=15p ad=15p ps=64.9u pd=64.9u         $ 250 um2 for offset
XM2 X IN TAIL NWELL sg13_hv_pmos w=50u l=5u ng=4 as=15p ad=15p ps=64.9u pd=64.9u
* Dummy fingers at both ends of the pair, off, sharing XM1's end drains and tied to the filtered well
XMD1 MIR NWELL NWELL NWELL sg13_hv_pmos w=12.5u l=5u ng=1 as=3.75p ad=3.75p ps=13.1u pd=13.1u
XMD2 MIR NWELL NWELL NWELL sg13_hv_pmos w=12.5u l=5u ng=1 as=3.75p ad=3.75p ps=13.1u pd=13.1u
* The mirror is long and strongly inverted (W/L 0.2) for low gm, so that its mismatch adds little to the offset.
* At l=12.5u its gates load MIR with 40 % of the capacitance of l=20u. While the buffer slews down, XM1 is off
* and MIR falls; the smaller gates come back up fast enough that a full-scale fall of VE ends with at most 3 mV
* of undershoot (ff_cold), where l=20u with RZ at 52 kOhm left 5 to 21 mV.
XM3 MIR MIR VSS VSS sg13_hv_nmos w=2.5u l=12.5u ng=2 as=0.9p ad=0.9p ps=5.19u pd=5.19u
XM4 X MIR VSS VSS sg13_hv_nmos w=2.5u l=12.5u ng=2 as=0.9p ad=0.9p ps=5.19u pd=5.19u

* PAIR WELL FILTER
* The well is fed from VDD through an RC low-pass. With the well tied straight to VDD, supply ripple reaches IN
* through the gate-to-well capacitance and the 35 kOhm tap impedance, and rejection at 1 MHz drops to about 24 dB.
* CW is 4 pF rather than 2 pF because the tail swing of a full step kicks the well, and the recovery pulls IN late.
XRW VDD NWELL VSS rppd w=0.5u l=577u b=0       $ about 300 kOhm, carries only well leakage
XCW1 NWELL VSS cap_cmim w=25.5u l=25.5u        $ four units, about 4 pF
XCW2 NWELL VSS cap_cmim w=25.5u l=25.5u
XCW3 NWELL VSS cap_cmim w=25.5u l=25.5u
XCW4 NWELL VSS cap_cmim w=25.5u l=25.5u

* WELL BYPASS AT POWER-UP
* During a supply ramp the filter leaves the well up to 0.7 V below the tail. XMBY shorts the filter resistor
* until POR, charged through XMPR, comes within a threshold of VDD, about 3 us after a fast ramp, longer than
* the filter's 1.2 us. In operation POR sits at VDD and XMBY is off.
XMBY NWELL POR VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ a few fF on the well
XMPR POR VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u  $ several MOhm
XMPC VSS POR VSS VSS sg13_hv_nmos w=20u l=6u ng=2 as=4.8p ad=2.4p ps=21.92u pd=10.96u
XMPC2 VSS POR VSS VSS sg13_hv_nmos w=20u l=6u ng=2 as=4.8p ad=2.4p ps=21.92u pd=10.96u

* OUTPUT STAGE
XM6 OUT X VSS VSS sg13_hv_nmos w=48u l=2u ng=6 as=13.44p ad=13.44p ps=59.36u pd=59.36u   $ wide for gm at low power
XM7 OUT IB VDD VDD sg13_hv_pmos w=97.5u l=4u ng=39 as=24p ad=24p ps=119.2u pd=119.2u      $ 9.75 x IB, 3.9 uA at low power

* PARKING WHILE DISABLED
* With X parked at the mirror's gate voltage, XM6 holds OUT low and the output rises from below once EN is
* high. Left near 0 V, X let XM7 drive OUT up to 0.6 V past its tap before the first stage caught it.
XMXOFF X ON VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u   $ about 1 uA while disabled
XMXS X ONB MIR VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* COMPENSATION
* Above the zero of RZ and CC the fast loop gain levels off near gm1 x RZ / 2 and falls again only around 20 MHz,
* where its phase passes -180 degrees. RZ keeps that level below 0 dB at ss_cold, where gm1 and RZ are largest, so
* the loop crosses once, at 2.8 to 6.3 MHz over the four corners. A longer RZ lets the loop cross at the end of
* that level with little phase left, and a shorter one slows the two-tap steps of a training sweep.
XRZ X ZC VSS rppd w=1u l=165u b=0               $ about 43 kOhm
XCC ZC OUT cap_cmim w=27u l=27u                 $ about 1.1 pF

.ends blatap_iso
