.subckt blatap_obuf IN FB OUT IB FS FSB ON ONB VDD VSS

* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=4.8p ad=2.4p ps=21.92u pd=10.96u  ; 2 units of 5u/2u, long for mirror accuracy
XMBOFF IB ON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; holds every PMOS gate at VDD while disabled
XCIB IB VDD cap_cmim w=26u l=26u  ; 1 pF, holds the PMOS gates to VDD ripple, which reached VOUT through the larger pair

* INPUT STAGE
* Pair and mirror are to be drawn common-centroid. Their areas set the random offset, and their
* W/L is that of the first cut, so gm and slew stay.
XM5 TAIL IB VDD VDD sg13_hv_pmos w=15u l=2u ng=3 as=4.8p ad=4.8p ps=21.92u pd=21.92u  ; 3 units, tail 1.5 x IB
XM1 N1 IN TAIL TAIL sg13_hv_pmos w=12.5u l=5u ng=2 as=6p ad=3p ps=26.92u pd=13.46u  ; 62.5 um2, W/L 2.5 keeps strong inversion
XM2 NM FB TAIL TAIL sg13_hv_pmos w=12.5u l=5u ng=2 as=6p ad=3p ps=26.92u pd=13.46u
XM3 NM NM VSS VSS sg13_hv_nmos w=18.75u l=5u ng=3 as=6p ad=6p ps=26.92u pd=26.92u  ; 94 um2, the larger share of the offset
XM4 N1 NM VSS VSS sg13_hv_nmos w=18.75u l=5u ng=3 as=6p ad=6p ps=26.92u pd=26.92u

* OUTPUT STAGE
XM7 OUT IB VDD VDD sg13_hv_pmos w=75u l=2u ng=15 as=19.2p ad=19.2p ps=87.68u pd=87.68u  ; 15 units, 30 uA slews 6.4 pF at 4 V/us plus the load
XM6 OUT N1 VSS VSS sg13_hv_nmos w=75u l=2u ng=15 as=19.2p ad=19.2p ps=87.68u pd=87.68u  ; density of XM4, no systematic offset
XMOFF OUT ONB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* While disabled a weak pull-up parks N1 above its working point, so XM6 is already on when EN rises.
* From 0 V the first stage lifted N1 too late to end the slew, and OUT overshot by about 250 mV at tt.
XMN1OFF N1 ON VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; weak, 0.8 uA while disabled

* COMPENSATION
XRZ1 N1 C1 VSS rppd w=1u l=130u b=0  ; 34 kOhm, its zero wins back the phase of the larger mirror
XCC1 C1 OUT cap_cmim w=26u l=26u  ; 1.0 pF

* LOW-POWER COMPENSATION
XMNS C2S G2 N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; N1 idles near 0.7 V, the NMOS carries it
XRZ2 C2S C2 VSS rppd w=1u l=100u b=0  ; 26 kOhm for the lower second-stage gm
XCC2 C2 OUT cap_cmim w=32u l=32u  ; 1.5 pF

* SWITCH DELAY
* G2 closes XMNS about 2 us after FS falls, before the bias starts to fall, and opens it within
* 0.2 us when FS rises.
XMDP G2 FS VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
XMDN G2 FS VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; slow edge spreads the channel charge
XCD G2 VSS cap_cmim w=20u l=20u  ; 0.6 pF

* PRECHARGE
* In fast mode XRT holds the first-stage plate of CC2 at NR, a diode at the current density of XM6,
* so CC2 already carries V(N1) - V(OUT) while OUT stays free of it. When FS falls, XMW lets the
* few millivolts left bleed into N1 through XRT before XMNS closes.
XMRP NR IB VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u  ; one unit of XM7
XMRN NR NR VSS VSS sg13_hv_nmos w=5u l=2u ng=2 as=1.2p ad=1.2p ps=5.96u pd=5.96u  ; density of XM6
XRT C2S RX VSS rppd w=0.5u l=962u b=0  ; 500 kOhm, 0.75 us with CC2
XMT RX FS NR VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMW RX FSB N1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; small, little charge into N1

* WIRE LOADS
Cw1 TAIL VSS 5f  ; estimated wire load
Cw2 N1 VSS 5f  ; estimated wire load
Cw3 NM VSS 3f  ; estimated wire load
Cw4 IB VSS 5f  ; estimated wire load
Cw5 C2S VSS 2f  ; estimated wire load
Cw6 OUT VSS 5f  ; estimated wire load
Cw7 RX VSS 2f  ; estimated wire load
Cw8 NR VSS 2f  ; estimated wire load
Cw9 G2 VSS 2f  ; estimated wire load

.ends blatap_obuf
