blatap supply ramp with EN high, forward voltage from each isolation buffer's tail to its pair well
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* SUPPLY RAMP
* Every pin follows the supply, so that no input sits above VDD. ones = 1 gives code 255.
.param fast_level = 1
.param ones = 0
* Trapezoidal integration stopped at ff_cold on the decoder's first inverter near 0.6 V of supply, so this
* deck runs with Gear.
.option method=gear
VDD vdd 0 pwl(0 0 1u {vdd})
VFAST sfast 0 pwl(0 0 1u {fast_level*vdd})
VEN sen 0 pwl(0 0 1u {vdd})
BD0 sd0 0 v = {ones}*v(vdd)
BD1 sd1 0 v = {ones}*v(vdd)
BD2 sd2 0 v = {ones}*v(vdd)
BD3 sd3 0 v = {ones}*v(vdd)
BD4 sd4 0 v = {ones}*v(vdd)
BD5 sd5 0 v = {ones}*v(vdd)
BD6 sd6 0 v = {ones}*v(vdd)
BD7 sd7 0 v = {ones}*v(vdd)

.control
* Every figure starts from a value that fails, so a measure that fails cannot pass.
let forward_v = 1000
let worst = -1000

foreach level 1 0
  foreach code 0 255
    alterparam fast_level = $level
    if $code = 255
      alterparam ones = 1
    else
      alterparam ones = 0
    end
    reset
    save v(xdut.xcore.xisoe_tail) v(xdut.xcore.xisoe_nwell) v(xdut.xcore.xisoo_tail) v(xdut.xcore.xisoo_nwell)
    tran 2n 8u 0 5n

    let even_peak = 1000
    let odd_peak = 1000
    let even_forward = v(xdut.xcore.xisoe_tail) - v(xdut.xcore.xisoe_nwell)
    let odd_forward = v(xdut.xcore.xisoo_tail) - v(xdut.xcore.xisoo_nwell)
    meas tran even_peak max even_forward from=0 to=8u
    meas tran odd_peak max odd_forward from=0 to=8u
    if $level = 1
      set speed = fast
    else
      set speed = lp
    end
    echo "even_v_{$speed}_$code = $&even_peak"
    echo "odd_v_{$speed}_$code = $&odd_peak"

    if even_peak > worst
      let worst = even_peak
    end
    if odd_peak > worst
      let worst = odd_peak
    end
    destroy all
  end
end

let forward_v = worst
echo "forward_v = $&forward_v"
.endc
.end
