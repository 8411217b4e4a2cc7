* coarse string, both coarse trees and both isolation buffers
.subckt blatap_core VREFL VREFH K0 K0B K1 K1B K2 K2B K3 K3B IBE IBO FBE FBO VE VO ON ONB VDD VSS

XCOARSE VREFL VREFH K0 K0B K1 K1B K2 K2B K3 K3B AE AO VDD VSS blatap_coarse

* ODD TAPS TO BUFFER O, EVEN TAPS TO BUFFER E
XISOO AO FBO VO IBO ON ONB VDD VSS blatap_iso
XISOE AE FBE VE IBE ON ONB VDD VSS blatap_iso
.ends
