* bias distribution, currents sunk from the amplifiers' IB pins
.subckt blatap_bias IBIAS FS FSB ON ONB IBE IBO IBOUT VDD VSS

* REFERENCE
* 5 uA from the bench; l 4u for output resistance, gate near 0.8 V
XM0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=2 as=2.4p ad=2.4p ps=11u pd=11u
* Four more units join the diode in low-power mode, so every mirror drops to exactly a fifth
XM0L DL IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=8 as=9.6p ad=9.6p ps=44u pd=44u
XM0S IBIAS GL DL VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* LOW-POWER DELAY
* GL rises about 3 us after FS falls, once the output buffer has closed its low-power capacitor,
* and falls at once when FS rises.
XMDP GL FS VDD VDD sg13_hv_pmos w=0.5u l=150u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; weak pull-up sets the delay
XMDN GL FS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XCD GL VSS cap_cmim w=26u l=26u  ; 1 pF

* GATE LINE FILTER
* Two RC sections ramp every amplifier current over 15 to 25 us after a speed change. Each second
* stage must move its gate by about 110 mV, and a faster ramp pulls VOUT by several LSB.
XRG1 IBIAS IBA VSS rppd w=0.5u l=1540u b=0  ; 800 kOhm
XCA IBA VSS cap_cmim w=44.7u l=44.7u  ; 3 pF
XRG2 IBA IBG VSS rppd w=0.5u l=1540u b=0
XCG IBG VSS cap_cmim w=44.7u l=44.7u

* MIRRORS
* EN low opens the mirror drains and leaves the gate line charged, so enabling needs no ramp
XME NE IBG VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u  ; buffer E, 2 uA fast, 0.4 uA low-power
XMES IBE ON NE VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMO NO IBG VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u  ; buffer O
XMOS IBO ON NO VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMU NU IBG VSS VSS sg13_hv_nmos w=8u l=4u ng=2 as=1.92p ad=1.92p ps=9.92u pd=9.92u  ; output buffer, 4 uA fast, 0.8 uA low-power
XMUS IBOUT ON NU VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* WIRE LOAD
* estimated wire load, bias lines to the three amplifiers
Cw1 IBIAS VSS 20f
Cw2 IBE VSS 30f
Cw3 IBO VSS 30f
Cw4 IBOUT VSS 30f
Cw5 IBG VSS 20f
.ends
