.subckt blatap_obuf IN FB OUT IB FS FSB ON ONB VDD VSS

* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=4.8p ad=2.4p ps=21.92u pd=10.96u  ; 2 units of 5u/2u, long for mirror accuracy
XMBOFF IB ON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; holds every PMOS gate at VDD while disabled

* INPUT STAGE
XM5 TAIL IB VDD VDD sg13_hv_pmos w=15u l=2u ng=3 as=4.8p ad=4.8p ps=21.92u pd=21.92u  ; 3 units, tail 1.5 x IB
XM1 N1 IN TAIL TAIL sg13_hv_pmos w=5u l=2u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u  ; strong inversion, low gm/Id keeps CC1 small for slew
XM2 NM FB TAIL TAIL sg13_hv_pmos w=5u l=2u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3 NM NM VSS VSS sg13_hv_nmos w=7.5u l=2u ng=3 as=2.4p ad=2.4p ps=11.92u pd=11.92u  ; 3 fingers of 2.5u/2u
XM4 N1 NM VSS VSS sg13_hv_nmos w=7.5u l=2u ng=3 as=2.4p ad=2.4p ps=11.92u pd=11.92u

* OUTPUT STAGE
XM7 OUT IB VDD VDD sg13_hv_pmos w=75u l=2u ng=15 as=19.2p ad=19.2p ps=87.68u pd=87.68u  ; 15 units, 30 uA slews 6.4 pF at 4 V/us plus the load
XM6 OUT N1 VSS VSS sg13_hv_nmos w=75u l=2u ng=15 as=19.2p ad=19.2p ps=87.68u pd=87.68u  ; 10 x M4 at 10 x its current, no systematic offset
XMOFF OUT ONB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* COMPENSATION
XRZ1 N1 C1 VSS rppd w=1u l=55u b=0  ; 14 kOhm, zero near the output pole
XCC1 C1 OUT cap_cmim w=24u l=24u  ; 0.86 pF

* LOW-POWER COMPENSATION
* In fast mode XMNH and XMPH short CC2 through RZ2 so that no plate floats. A floating plate
* was kicked above VDD by a rising step and its slow recovery left a 5 mV tail at ss_hot.
XMNS C2S FSB N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; N1 idles near 0.7 V, the NMOS carries it
XMPS C2S FS N1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNH C2S FS OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPH C2S FSB OUT VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRZ2 C2S C2 VSS rppd w=1u l=100u b=0  ; 26 kOhm for the lower second-stage gm
XCC2 C2 OUT cap_cmim w=32u l=32u  ; 1.5 pF

* WIRE LOADS
Cw1 TAIL VSS 5f  ; estimated wire load
Cw2 N1 VSS 5f  ; estimated wire load
Cw3 NM VSS 3f  ; estimated wire load
Cw4 IB VSS 5f  ; estimated wire load
Cw5 C2S VSS 2f  ; estimated wire load
Cw6 OUT VSS 5f  ; estimated wire load

.ends blatap_obuf
