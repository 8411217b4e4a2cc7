* coarse string, both coarse trees and both isolation buffers
.subckt blatap_core VREFL VREFH K0 K0B K1 K1B K2 K2B K3 K3B IBE IBO FBE FBO VE VO VDD VSS

XSTR VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS blatap_cstring

* ODD TAPS TO BUFFER O
XODD T1 T3 T5 T7 T9 T11 T13 T15 K1 K1B K2 K2B K3 K3B AO VDD VSS blatap_ctree_odd
XISOO AO FBO VO IBO VDD VSS blatap_iso

* EVEN TAPS TO BUFFER E
XEVEN VREFL T2 T4 T6 T8 T10 T12 T14 VREFH K0 K0B K1 K1B K2 K2B K3 K3B AE VDD VSS blatap_ctree_even
XISOE AE FBE VE IBE VDD VSS blatap_iso
.ends
