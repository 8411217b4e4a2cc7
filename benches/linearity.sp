blatap static transfer over all 256 codes
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {speed*vdd}

* A DC sweep of the code carries each solution over to the next code, about ten times faster than an
* operating point per code.
.include $ROOT/benches/code_pins.inc

.control
save v(vout)
dc vcode 0 255 1
set wr_singlescale
wrdata linearity.txt v(vout)
.endc
.end
