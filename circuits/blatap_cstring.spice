* coarse string, 16 segments of Rc between VREFL (T0) and VREFH (T16)
.subckt blatap_cstring VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS

* SEGMENTS
* w 1.2u l 35u: 7.57 kOhm, 42 um2 keeps sigma(Rc)/Rc near 0.28 %, 121 kOhm in all draws 9.9 uA
XR1 VREFL T1 VSS rppd w=1.2u l=35u b=0
XR2 T1 T2 VSS rppd w=1.2u l=35u b=0
XR3 T2 T3 VSS rppd w=1.2u l=35u b=0
XR4 T3 T4 VSS rppd w=1.2u l=35u b=0
XR5 T4 T5 VSS rppd w=1.2u l=35u b=0
XR6 T5 T6 VSS rppd w=1.2u l=35u b=0
XR7 T6 T7 VSS rppd w=1.2u l=35u b=0
XR8 T7 T8 VSS rppd w=1.2u l=35u b=0
XR9 T8 T9 VSS rppd w=1.2u l=35u b=0
XR10 T9 T10 VSS rppd w=1.2u l=35u b=0
XR11 T10 T11 VSS rppd w=1.2u l=35u b=0
XR12 T11 T12 VSS rppd w=1.2u l=35u b=0
XR13 T12 T13 VSS rppd w=1.2u l=35u b=0
XR14 T13 T14 VSS rppd w=1.2u l=35u b=0
XR15 T14 T15 VSS rppd w=1.2u l=35u b=0
XR16 T15 VREFH VSS rppd w=1.2u l=35u b=0

* DUMMIES
* outer segments see the same neighbours as the inner ones; both ends tied to VSS
XRD1 VSS VSS VSS rppd w=1.2u l=35u b=0
XRD2 VSS VSS VSS rppd w=1.2u l=35u b=0

* WIRE LOAD
* estimated wire load, tap strap to the tree inputs
Cw1 T1 VSS 8f
Cw2 T2 VSS 8f
Cw3 T3 VSS 8f
Cw4 T4 VSS 8f
Cw5 T5 VSS 8f
Cw6 T6 VSS 8f
Cw7 T7 VSS 8f
Cw8 T8 VSS 8f
Cw9 T9 VSS 8f
Cw10 T10 VSS 8f
Cw11 T11 VSS 8f
Cw12 T12 VSS 8f
Cw13 T13 VSS 8f
Cw14 T14 VSS 8f
Cw15 T15 VSS 8f
.ends
