* fine string, 16 segments of Rf from VE (F0) to VO (F16)
.subckt blatap_fstring VE F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VO VSS

* SEGMENTS
* w 1u l 38.5u: about 10 kOhm, 160 kOhm in all, so 0.47 uA across 75 mV
XR1 VE F1 VSS rppd w=1u l=38.5u b=0
XR2 F1 F2 VSS rppd w=1u l=38.5u b=0
XR3 F2 F3 VSS rppd w=1u l=38.5u b=0
XR4 F3 F4 VSS rppd w=1u l=38.5u b=0
XR5 F4 F5 VSS rppd w=1u l=38.5u b=0
XR6 F5 F6 VSS rppd w=1u l=38.5u b=0
XR7 F6 F7 VSS rppd w=1u l=38.5u b=0
XR8 F7 F8 VSS rppd w=1u l=38.5u b=0
XR9 F8 F9 VSS rppd w=1u l=38.5u b=0
XR10 F9 F10 VSS rppd w=1u l=38.5u b=0
XR11 F10 F11 VSS rppd w=1u l=38.5u b=0
XR12 F11 F12 VSS rppd w=1u l=38.5u b=0
XR13 F12 F13 VSS rppd w=1u l=38.5u b=0
XR14 F13 F14 VSS rppd w=1u l=38.5u b=0
XR15 F14 F15 VSS rppd w=1u l=38.5u b=0
XR16 F15 VO VSS rppd w=1u l=38.5u b=0

* DUMMIES
XRD1 VSS VSS VSS rppd w=1u l=38.5u b=0
XRD2 VSS VSS VSS rppd w=1u l=38.5u b=0

* WIRE LOAD
* estimated wire load, tap strap to the fine tree
Cw1 F1 VSS 6f
Cw2 F2 VSS 6f
Cw3 F3 VSS 6f
Cw4 F4 VSS 6f
Cw5 F5 VSS 6f
Cw6 F6 VSS 6f
Cw7 F7 VSS 6f
Cw8 F8 VSS 6f
Cw9 F9 VSS 6f
Cw10 F10 VSS 6f
Cw11 F11 VSS 6f
Cw12 F12 VSS 6f
Cw13 F13 VSS 6f
Cw14 F14 VSS 6f
Cw15 F15 VSS 6f
.ends
