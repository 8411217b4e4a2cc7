* coarse string and both coarse trees, drawn as one cell
.subckt blatap_coarse VREFL VREFH K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B AE AO VDD VSS

XSTR VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS blatap_cstring

* ODD TAPS
XODD T1 T3 T5 T7 T9 T11 T13 T15 K1 K1B K2 K2B K3 K3B AO VDD VSS blatap_ctree_odd

* EVEN TAPS
XEVEN VREFL T2 T4 T6 T8 T10 T12 T14 VREFH E0 E0B E1 E1B E2 E2B E3 E3B AE VDD VSS blatap_ctree_even
.ends
