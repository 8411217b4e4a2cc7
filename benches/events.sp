blatap power-up, mid-scale carry and enable with the code held, in both speeds
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* SUPPLY RAMP
* The high pins follow the supply up so that no input sits above VDD. The first run holds FAST high and the
* second holds it low.
.param fast_level = 1
VDD vdd 0 pwl(0 0 10u {vdd})

* SPEED AND ENABLE
* EN falls at 45 us and rises at 50 us.
VFAST sfast 0 pwl(0 0 10u {fast_level*vdd})
VEN sen 0 pwl(0 0 10u {vdd} 45u {vdd} 45.001u 0 50u 0 50.001u {vdd})

* CODE
* 128 after the ramp, 127 at 25 us, 128 at 30 us, 127 at 35 us and 128 again from 40 us
VD0 sd0 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD1 sd1 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD2 sd2 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD3 sd3 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD4 sd4 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD5 sd5 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD6 sd6 0 pwl(0 0 25u 0 25.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
VD7 sd7 0 pwl(0 0 10u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0 40u 0 40.001u {vdd})

.control
* Vectors made before the first analysis live in the constant plot and outlive every later run.
let lsb = 4.6875m
let band = lsb/2
let ramp_end = 10u
let rise_at = 30u
let fall_at = 35u
let off_at = 45u
let on_at = 50u
let stop = 60u

foreach level 1 0
  alterparam fast_level = $level
  reset
  save v(vout) v(xdut.ve)
  tran 5n 60u 0 10n
  if $level = 1
    set suffix = ""
  else
    set suffix = "_lp"
  end

  * Every figure starts from a value that fails, so a measure that fails cannot pass.
  let ramp_peak_v = 1000
  let ramp_settle_us = 1000
  let carry_rise_lsb = 1000
  let carry_fall_lsb = 1000
  let carry_rise_glitch_lsb = 1000
  let carry_fall_glitch_lsb = 1000
  let carry_rise_ve_lsb = 1000
  let carry_fall_ve_lsb = 1000
  let enable_off_us = 1000
  let enable_peak_v = 1000
  let enable_over_mv = 1000
  let enable_settle_us = 1000

  * POWER-UP
  let last = rise_at - 5u - 10n
  let final = 1000
  let peak = 1000
  meas tran final find v(vout) at=$&last
  meas tran peak max v(vout) from=0 to=$&last
  let ramp_peak_v = peak
  let error = abs(v(vout) - final)
  let ramp_back = 1000
  meas tran ramp_back when error=$&band fall=last from=0 to=$&last
  let ramp_settle_us = (ramp_back - ramp_end)*1e6
  if ramp_settle_us < 0
    let ramp_settle_us = 0
  end

  * MID-SCALE CARRY
  * Every bit switches at once, so the output first moves against the step. The glitch is that move, measured
  * from the value held before the step.
  let held = 1000
  let last = rise_at - 10n
  meas tran held find v(vout) at=$&last
  let last = fall_at - 10n
  let dip = 1000
  meas tran final find v(vout) at=$&last
  meas tran peak max v(vout) from=$&rise_at to=$&last
  meas tran dip min v(vout) from=$&rise_at to=$&last
  let carry_rise_lsb = (peak - final)/lsb
  let carry_rise_glitch_lsb = (held - dip)/lsb
  let held = final
  let last = fall_at + 5u - 10n
  meas tran final find v(vout) at=$&last
  meas tran peak max v(vout) from=$&fall_at to=$&last
  meas tran dip min v(vout) from=$&fall_at to=$&last
  let carry_fall_lsb = (final - dip)/lsb
  let carry_fall_glitch_lsb = (peak - held)/lsb

  * VE AT THE CARRY
  * Both codes read T8 through buffer E, so any move of VE is a glitch. The figure is its largest move
  * either way from the value held before the step.
  let edges = vector(2)
  let edges[0] = rise_at
  let edges[1] = fall_at
  let moves = vector(2)
  let moves[0] = 1000
  let moves[1] = 1000
  let i = 0
  while i < 2
    let start = edges[i]
    let last = start - 10n
    let ve_held = 1000
    let ve_low = -1000
    let ve_high = 1000
    meas tran ve_held find v(xdut.ve) at=$&last
    let last = start + 5u - 10n
    meas tran ve_low min v(xdut.ve) from=$&start to=$&last
    meas tran ve_high max v(xdut.ve) from=$&start to=$&last
    let move = ve_held - ve_low
    if ve_high - ve_held > move
      let move = ve_high - ve_held
    end
    let moves[i] = move/lsb
    let i = i + 1
  end
  let carry_rise_ve_lsb = moves[0]
  let carry_fall_ve_lsb = moves[1]

  * ENABLE FALLING
  let last = on_at - 10n
  let off_back = 1000
  meas tran off_back when v(vout)=$&band fall=last from=$&off_at to=$&last
  let enable_off_us = (off_back - off_at)*1e6

  * ENABLE RISING
  let last = stop - 10n
  meas tran final find v(vout) at=$&last
  meas tran peak max v(vout) from=$&on_at to=$&last
  let enable_peak_v = peak
  let enable_over_mv = (peak - final)*1000
  let error = abs(v(vout) - final)
  let on_back = 1000
  meas tran on_back when error=$&band fall=last from=$&on_at to=$&last
  let enable_settle_us = (on_back - on_at)*1e6

  echo "ramp_peak_v$suffix = $&ramp_peak_v"
  echo "ramp_settle_us$suffix = $&ramp_settle_us"
  echo "carry_rise_lsb$suffix = $&carry_rise_lsb"
  echo "carry_fall_lsb$suffix = $&carry_fall_lsb"
  echo "carry_rise_glitch_lsb$suffix = $&carry_rise_glitch_lsb"
  echo "carry_fall_glitch_lsb$suffix = $&carry_fall_glitch_lsb"
  echo "carry_rise_ve_lsb$suffix = $&carry_rise_ve_lsb"
  echo "carry_fall_ve_lsb$suffix = $&carry_fall_ve_lsb"
  echo "enable_off_us$suffix = $&enable_off_us"
  echo "enable_peak_v$suffix = $&enable_peak_v"
  echo "enable_over_mv$suffix = $&enable_over_mv"
  echo "enable_settle_us$suffix = $&enable_settle_us"
end
.endc
.end
