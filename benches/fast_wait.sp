blatap full-scale steps a set wait after FAST rises from a settled low-power state
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}

* The wait after FAST rises comes from the configuration. This source only carries it into the control section.
VWAIT wait 0 {wait}

* SPEED AND CODE
* Code 0 holds in low-power mode from the operating point, FAST rises at 1 us, and after the wait the code steps
* from 0 to 255 and back 4 us later.
VFAST sfast 0 pwl(0 0 1u 0 1.001u {vdd})
VD0 sd0 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD1 sd1 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD2 sd2 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD3 sd3 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD4 sd4 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD5 sd5 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD6 sd6 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)
VD7 sd7 0 pwl(0 0 {1u+wait} 0 {1.001u+wait} {vdd} {5u+wait} {vdd} {5.001u+wait} 0)

.control
let lsb = 4.6875m
let band = lsb/2
let wait = @vwait[dc]
let high = @vdd[dc]

* SETTLED LEVELS
* Operating points of codes 255 and 0 in fast mode. Each level is kept in a shell variable, because vectors made
* now belong to the plot of their operating point.
alter vfast dc = $&high
alter vd0 dc = $&high
alter vd1 dc = $&high
alter vd2 dc = $&high
alter vd3 dc = $&high
alter vd4 dc = $&high
alter vd5 dc = $&high
alter vd6 dc = $&high
alter vd7 dc = $&high
op
let settled = v(vout)
set level255 = "$&settled"
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = 0
alter vd7 dc = 0
op
let settled = v(vout)
set level0 = "$&settled"

* STEPS
* The transient's own operating point takes every source at time zero, so it starts at code 0 in low-power mode.
save v(vout)
let stop = 9u + wait
tran 2n $&stop 0 5n

* Every figure starts from a value that fails, so a measure that fails cannot pass.
let settle_us = 1000
let rise_us = 1000
let fall_us = 1000
foreach direction 1 0
  if $direction = 1
    let start = 1u + wait
    let level = $level255
  else
    let start = 5u + wait
    let level = $level0
  end
  let last = start + 4u - 10n
  let error = abs(v(vout) - level)

  * A step still outside the band at the end of its hold keeps its failing value.
  let final = 1000
  let took = 1000
  let back = 1000
  meas tran final find error at=$&last
  if final <= band
    meas tran back when error=$&band fall=last from=$&start to=$&last
    let took = (back - start)*1e6
  end
  if $direction = 1
    let rise_us = took
  else
    let fall_us = took
  end
end

let settle_us = rise_us
if fall_us > settle_us
  let settle_us = fall_us
end
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
.endc
.end
