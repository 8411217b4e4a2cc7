blatap static transfer over all 256 codes
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {speed*vdd}

* CODE TO PINS
* A DC sweep of the code carries each solution over to the next code, about ten times faster than an
* operating point per code. Bit i of code c is floor((c + 0.5)/2^i) mod 2.
VCODE code 0 0
BD0 sd0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BD1 sd1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BD2 sd2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BD3 sd3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BD4 sd4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BD5 sd5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
BD6 sd6 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
BD7 sd7 0 v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))

.control
save v(vout)
dc vcode 0 255 1
set wr_singlescale
wrdata linearity.txt v(vout)
.endc
.end
