* coarse string, 16 segments of two rppd units between VREFL (T0) and VREFH (T16)
.subckt blatap_cstring VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS

* SEGMENTS
* Two units of w 1.2u l 17.5u give about 7.6 kOhm and 42 um2 a segment, so sigma(Rc)/Rc stays near 0.28 %,
* and 122 kOhm in all draws 9.8 uA at tt. Segment k is XRkA at position k of row A and XRkB at position
* 17 - k of row B, so its two units sit at mirrored places along and across the rows. Mk joins them.
XR1A VREFL M1 VSS rppd w=1.2u l=17.5u b=0
XR1B M1 T1 VSS rppd w=1.2u l=17.5u b=0
XR2B T1 M2 VSS rppd w=1.2u l=17.5u b=0
XR2A M2 T2 VSS rppd w=1.2u l=17.5u b=0
XR3A T2 M3 VSS rppd w=1.2u l=17.5u b=0
XR3B M3 T3 VSS rppd w=1.2u l=17.5u b=0
XR4B T3 M4 VSS rppd w=1.2u l=17.5u b=0
XR4A M4 T4 VSS rppd w=1.2u l=17.5u b=0
XR5A T4 M5 VSS rppd w=1.2u l=17.5u b=0
XR5B M5 T5 VSS rppd w=1.2u l=17.5u b=0
XR6B T5 M6 VSS rppd w=1.2u l=17.5u b=0
XR6A M6 T6 VSS rppd w=1.2u l=17.5u b=0
XR7A T6 M7 VSS rppd w=1.2u l=17.5u b=0
XR7B M7 T7 VSS rppd w=1.2u l=17.5u b=0
XR8B T7 M8 VSS rppd w=1.2u l=17.5u b=0
XR8A M8 T8 VSS rppd w=1.2u l=17.5u b=0
XR9A T8 M9 VSS rppd w=1.2u l=17.5u b=0
XR9B M9 T9 VSS rppd w=1.2u l=17.5u b=0
XR10B T9 M10 VSS rppd w=1.2u l=17.5u b=0
XR10A M10 T10 VSS rppd w=1.2u l=17.5u b=0
XR11A T10 M11 VSS rppd w=1.2u l=17.5u b=0
XR11B M11 T11 VSS rppd w=1.2u l=17.5u b=0
XR12B T11 M12 VSS rppd w=1.2u l=17.5u b=0
XR12A M12 T12 VSS rppd w=1.2u l=17.5u b=0
XR13A T12 M13 VSS rppd w=1.2u l=17.5u b=0
XR13B M13 T13 VSS rppd w=1.2u l=17.5u b=0
XR14B T13 M14 VSS rppd w=1.2u l=17.5u b=0
XR14A M14 T14 VSS rppd w=1.2u l=17.5u b=0
XR15A T14 M15 VSS rppd w=1.2u l=17.5u b=0
XR15B M15 T15 VSS rppd w=1.2u l=17.5u b=0
XR16B T15 M16 VSS rppd w=1.2u l=17.5u b=0
XR16A M16 VREFH VSS rppd w=1.2u l=17.5u b=0

* DUMMIES
* positions 0 and 17 of both rows, every terminal on VSS
XRD1 VSS VSS VSS rppd w=1.2u l=17.5u b=0
XRD2 VSS VSS VSS rppd w=1.2u l=17.5u b=0
XRD3 VSS VSS VSS rppd w=1.2u l=17.5u b=0
XRD4 VSS VSS VSS rppd w=1.2u l=17.5u b=0
.ends
