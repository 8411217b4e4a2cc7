blatap output at code 0, fast mode
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {vdd}
VD0 sd0 0 0
VD1 sd1 0 0
VD2 sd2 0 0
VD3 sd3 0 0
VD4 sd4 0 0
VD5 sd5 0 0
VD6 sd6 0 0
VD7 sd7 0 0

.control
save v(vout)
let zero_mv = 1000
op
let zero_mv = 1000*(v(vout) - 0.3)
echo "zero_mv = $&zero_mv"
.endc
.end
