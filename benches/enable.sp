blatap enable from a long disabled state at codes 0, 128 and 255, both speeds
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_pins.inc

* The operating point at t = 0 has EN low, so every node starts at its disabled level.
.param fast_level = 1
VDD vdd 0 {vdd}
VFAST sfast 0 {fast_level*vdd}
VEN sen 0 pwl(0 0 0.5u 0 0.501u {vdd})

.control
let lsb = 4.6875m
let band = lsb/2
let on_at = 0.5u

* Every figure starts from a value that fails, so a measure that fails cannot pass.
let over_lsb = 1000
let settle_fast_us = 1000
let settle_lp_us = 1000
let iso_over_v = 1000
let worst_over = 0
let worst_iso = 0
let worst_fast = 0
let worst_lp = 0

foreach level 1 0
  alterparam fast_level = $level
  reset
  if $level = 1
    set speed = fast
    let stop = 4.5u
  else
    set speed = lp
    let stop = 20.5u
  end
  let last = stop - 10n

  foreach code 0 128 255
    alter vcode dc = $code
    save v(vout) v(xdut.ve) v(xdut.vo)
    tran 5n $&stop 0 10n

    let final = 1000
    let peak = 1000
    let back = 1000
    meas tran final find v(vout) at=$&last
    meas tran peak max v(vout) from=$&on_at to=$&last
    let over = (peak - final)/lsb
    let error = abs(v(vout) - final)
    meas tran back when error=$&band fall=last from=$&on_at to=$&last
    let settle = (back - on_at)*1e6

    * ISOLATION BUFFERS
    let ve_final = 1000
    let vo_final = 1000
    let ve_peak = 1000
    let vo_peak = 1000
    meas tran ve_final find v(xdut.ve) at=$&last
    meas tran vo_final find v(xdut.vo) at=$&last
    meas tran ve_peak max v(xdut.ve) from=$&on_at to=$&last
    meas tran vo_peak max v(xdut.vo) from=$&on_at to=$&last
    let ve_over = ve_peak - ve_final
    let vo_over = vo_peak - vo_final

    echo "over_lsb_{$speed}_$code = $&over"
    echo "settle_us_{$speed}_$code = $&settle"
    echo "ve_over_v_{$speed}_$code = $&ve_over"
    echo "vo_over_v_{$speed}_$code = $&vo_over"

    if over > worst_over
      let worst_over = over
    end
    if ve_over > worst_iso
      let worst_iso = ve_over
    end
    if vo_over > worst_iso
      let worst_iso = vo_over
    end
    if $level = 1
      if settle > worst_fast
        let worst_fast = settle
      end
    else
      if settle > worst_lp
        let worst_lp = settle
      end
    end
    destroy all
  end
end

let over_lsb = worst_over
let iso_over_v = worst_iso
let settle_fast_us = worst_fast
let settle_lp_us = worst_lp
echo "over_lsb = $&over_lsb"
echo "iso_over_v = $&iso_over_v"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_lp_us = $&settle_lp_us"
.endc
.end
