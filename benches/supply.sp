blatap supply current in fast and low-power mode
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* code 255 puts the most current into the 1 MOhm load
* The low-power window opens 50 us after FAST falls, once the filtered bias line has settled.
VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VD0 sd0 0 {vdd}
VD1 sd1 0 {vdd}
VD2 sd2 0 {vdd}
VD3 sd3 0 {vdd}
VD4 sd4 0 {vdd}
VD5 sd5 0 {vdd}
VD6 sd6 0 {vdd}
VD7 sd7 0 {vdd}

.control
tran 20n 80u
let drawn = -i(vdd) - i(vrefh) - i(vbias)
meas tran fast_a avg drawn from=10u to=20u
meas tran lp_a avg drawn from=70u to=80u
let fast_ua = fast_a*1e6
let lp_ua = lp_a*1e6
echo "fast_ua = $&fast_ua"
echo "lp_ua = $&lp_ua"
.endc
.end
