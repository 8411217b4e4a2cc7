blatap output disturbance from a 50 mV 10 MHz square wave on VDD
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* code 128, fast mode; the square wave starts at 5 us
VDD vdd 0 pulse({vdd} {vdd+0.05} 5u 1n 1n 49n 100n)
VEN sen 0 {vdd}
VFAST sfast 0 {vdd}
VD0 sd0 0 0
VD1 sd1 0 0
VD2 sd2 0 0
VD3 sd3 0 0
VD4 sd4 0 0
VD5 sd5 0 0
VD6 sd6 0 0
VD7 sd7 0 {vdd}

.control
save v(vout)
tran 0.5n 10u
meas tran quiet avg v(vout) from=4u to=5u
let moved = abs(v(vout) - quiet)
meas tran peak max moved from=5u to=10u
let peak_lsb = peak/0.0046875
echo "peak_lsb = $&peak_lsb"
.endc
.end
