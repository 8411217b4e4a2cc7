* coarse string, both coarse trees and both isolation buffers
.subckt blatap_core VREFL VREFH K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B IBE IBO FBE FBO VE VO VDD VSS

XCOARSE VREFL VREFH K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B AE AO VDD VSS blatap_coarse

* ODD TAPS TO BUFFER O, EVEN TAPS TO BUFFER E
XISOO AO FBO VO IBO VDD VSS blatap_iso
XISOE AE FBE VE IBE VDD VSS blatap_iso
.ends
