* bias distribution, currents sunk from the amplifiers' IB pins
.subckt blatap_bias IBIAS FS FSB ON ONB IBE IBO IBOUT VDD VSS

* REFERENCE
* 5 uA from the bench; l 4u for output resistance, gate near 0.8 V
XM0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=2.4p ad=2.4p ps=11u pd=11u
* ONB pulls the mirror gate down, so every amplifier current stops
XMOFF IBIAS ONB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* BUFFER E
* 0.4 uA always, 1.6 uA more through FS: 2 uA fast, 0.4 uA low-power
XME1 IBE IBIAS VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 as=0.38p ad=0.38p ps=2.56u pd=2.56u
XME2 NE IBIAS VSS VSS sg13_hv_nmos w=3.2u l=4u ng=1 as=1.54p ad=1.54p ps=7.36u pd=7.36u
XME3 IBE FS NE VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* BUFFER O
XMO1 IBO IBIAS VSS VSS sg13_hv_nmos w=0.8u l=4u ng=1 as=0.38p ad=0.38p ps=2.56u pd=2.56u
XMO2 NO IBIAS VSS VSS sg13_hv_nmos w=3.2u l=4u ng=1 as=1.54p ad=1.54p ps=7.36u pd=7.36u
XMO3 IBO FS NO VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* OUTPUT BUFFER
* 0.8 uA always, 3.2 uA more through FS: 4 uA fast, 0.8 uA low-power
XMU1 IBOUT IBIAS VSS VSS sg13_hv_nmos w=1.6u l=4u ng=1 as=0.77p ad=0.77p ps=4.16u pd=4.16u
XMU2 NU IBIAS VSS VSS sg13_hv_nmos w=6.4u l=4u ng=2 as=1.54p ad=1.54p ps=7.36u pd=7.36u
XMU3 IBOUT FS NU VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* WIRE LOAD
* estimated wire load, bias lines to the three amplifiers
Cw1 IBIAS VSS 20f
Cw2 IBE VSS 30f
Cw3 IBO VSS 30f
Cw4 IBOUT VSS 30f
.ends
