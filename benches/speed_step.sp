blatap speed pin changes with a code held
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}

* SPEED
* Each code settles 5 us in fast mode, then FAST falls for 25 us and rises for 5 us.
VFAST sfast 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0 65u 0 65.001u {vdd}
+ 75u {vdd} 75.001u 0 100u 0 100.001u {vdd})

* CODE, 0 THEN 128 THEN 255
VD0 sd0 0 pwl(0 0 70u 0 70.001u {vdd})
VD1 sd1 0 pwl(0 0 70u 0 70.001u {vdd})
VD2 sd2 0 pwl(0 0 70u 0 70.001u {vdd})
VD3 sd3 0 pwl(0 0 70u 0 70.001u {vdd})
VD4 sd4 0 pwl(0 0 70u 0 70.001u {vdd})
VD5 sd5 0 pwl(0 0 70u 0 70.001u {vdd})
VD6 sd6 0 pwl(0 0 70u 0 70.001u {vdd})
VD7 sd7 0 pwl(0 0 35u 0 35.001u {vdd})

.control
save v(fast) v(vout)
tran 5n 105u 0 10n
set wr_singlescale
set wr_vecnames
wrdata speed_step.txt v(fast) v(vout)

* Every figure starts from a value that fails, so a measure that fails cannot pass.
let lsb = 4.6875m
let band = lsb/2
let to_fast_us = 1000
let to_lp_us = 1000
let peak_lsb = 1000
let worst_fast = 0
let worst_lp = 0
let worst_peak = 0
let start = 0
let stop = 0
let period = 0

foreach code 0 128 255
  foreach falling 1 0
    if $falling = 1
      let start = 5u + 35u*period
      let stop = start + 25u
    else
      let start = 30u + 35u*period
      let stop = start + 5u
    end
    let last = stop - 10n

    * HELD VALUE AND EXCURSION
    let held = 1000
    let peak = 1000
    let recover = 1000
    meas tran held find v(vout) at=$&last
    let excursion = abs(v(vout) - held)
    meas tran peak max excursion from=$&start to=$&last
    let peak_change = peak/lsb

    * The excursion is zero at the end of the hold, so it crosses the band on its way back whenever its
    * peak lies outside.
    if peak > band
      let back = 1
      meas tran back when excursion=$&band fall=last from=$&start to=$&last
      let recover = (back - start)*1e6
    else
      let recover = 0
    end

    if $falling = 1
      echo "peak_lsb_code{$code}_fall = $&peak_change"
      echo "to_lp_us_code{$code} = $&recover"
      if recover > worst_lp
        let worst_lp = recover
      end
    else
      echo "peak_lsb_code{$code}_rise = $&peak_change"
      echo "to_fast_us_code{$code} = $&recover"
      if recover > worst_fast
        let worst_fast = recover
      end
    end
    if peak_change > worst_peak
      let worst_peak = peak_change
    end
  end
  let period = period + 1
end

let to_fast_us = worst_fast
let to_lp_us = worst_lp
let peak_lsb = worst_peak
echo "to_fast_us = $&to_fast_us"
echo "to_lp_us = $&to_lp_us"
echo "peak_lsb = $&peak_lsb"
.endc
.end
