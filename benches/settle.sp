blatap full-scale steps, fast then low-power
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/settle_stimulus.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}

.control
save v(d7) v(fast) v(vout) v(xdut.ve) v(xdut.vo)
tran 5n 110u 0 20n
let ve = v(xdut.ve)
let vo = v(xdut.vo)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(d7) v(fast) v(vout) ve vo
.endc
.end
