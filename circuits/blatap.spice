* blatap top level
.subckt blatap VDD VSS VREFL VREFH IBIAS D0 D1 D2 D3 D4 D5 D6 D7 FAST EN VOUT

XDEC D0 D1 D2 D3 D4 D5 D6 D7 FAST EN K0 K0B K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B
+ G0 G0B G1 G1B G2 G2B G3 G3B FS FSB ON ONB VDD VSS blatap_dec
XBIAS IBIAS FS FSB ON ONB IBE IBO IBOUT VDD VSS blatap_bias

* The isolation buffers' inverting inputs are tied here, outside the drawn core, so that the stability bench
* can open each loop.
XCORE VREFL VREFH K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B IBE IBO VE VO VE VO VDD VSS blatap_core

* FINE STRING AND TREE
XFSTR VE F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VO VSS blatap_fstring
XFTREE VE F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VO G0 G0B G1 G1B G2 G2B G3 G3B K0 K0B FI
+ VDD VSS blatap_ftree

XOUT FI VOUT VOUT IBOUT FS FSB ON ONB VDD VSS blatap_obuf
.ends
