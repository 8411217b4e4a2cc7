blatap one-code steps across segment boundaries
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* Each run holds code LOW, steps to LOW + 1 at UP_AT and back at DOWN_AT. All pins move together with 1 ns
* edges, so what the output shows comes from the decoder and the trees, not from skew between the pins.
.param low = 127
.param hold = {2u + (1 - speed)*10u}
.param up_at = 1u
.param down_at = {up_at + hold}

VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {speed*vdd}
VHOLD nhold 0 {hold}

* CODE
VD0 sd0 0 pwl(0 {vdd*(floor(low/1) - 2*floor(low/2))} {up_at} {vdd*(floor(low/1) - 2*floor(low/2))} {up_at + 1n} {vdd*(floor((low + 1)/1) - 2*floor((low + 1)/2))} {down_at} {vdd*(floor((low + 1)/1) - 2*floor((low + 1)/2))} {down_at + 1n} {vdd*(floor(low/1) - 2*floor(low/2))})
VD1 sd1 0 pwl(0 {vdd*(floor(low/2) - 2*floor(low/4))} {up_at} {vdd*(floor(low/2) - 2*floor(low/4))} {up_at + 1n} {vdd*(floor((low + 1)/2) - 2*floor((low + 1)/4))} {down_at} {vdd*(floor((low + 1)/2) - 2*floor((low + 1)/4))} {down_at + 1n} {vdd*(floor(low/2) - 2*floor(low/4))})
VD2 sd2 0 pwl(0 {vdd*(floor(low/4) - 2*floor(low/8))} {up_at} {vdd*(floor(low/4) - 2*floor(low/8))} {up_at + 1n} {vdd*(floor((low + 1)/4) - 2*floor((low + 1)/8))} {down_at} {vdd*(floor((low + 1)/4) - 2*floor((low + 1)/8))} {down_at + 1n} {vdd*(floor(low/4) - 2*floor(low/8))})
VD3 sd3 0 pwl(0 {vdd*(floor(low/8) - 2*floor(low/16))} {up_at} {vdd*(floor(low/8) - 2*floor(low/16))} {up_at + 1n} {vdd*(floor((low + 1)/8) - 2*floor((low + 1)/16))} {down_at} {vdd*(floor((low + 1)/8) - 2*floor((low + 1)/16))} {down_at + 1n} {vdd*(floor(low/8) - 2*floor(low/16))})
VD4 sd4 0 pwl(0 {vdd*(floor(low/16) - 2*floor(low/32))} {up_at} {vdd*(floor(low/16) - 2*floor(low/32))} {up_at + 1n} {vdd*(floor((low + 1)/16) - 2*floor((low + 1)/32))} {down_at} {vdd*(floor((low + 1)/16) - 2*floor((low + 1)/32))} {down_at + 1n} {vdd*(floor(low/16) - 2*floor(low/32))})
VD5 sd5 0 pwl(0 {vdd*(floor(low/32) - 2*floor(low/64))} {up_at} {vdd*(floor(low/32) - 2*floor(low/64))} {up_at + 1n} {vdd*(floor((low + 1)/32) - 2*floor((low + 1)/64))} {down_at} {vdd*(floor((low + 1)/32) - 2*floor((low + 1)/64))} {down_at + 1n} {vdd*(floor(low/32) - 2*floor(low/64))})
VD6 sd6 0 pwl(0 {vdd*(floor(low/64) - 2*floor(low/128))} {up_at} {vdd*(floor(low/64) - 2*floor(low/128))} {up_at + 1n} {vdd*(floor((low + 1)/64) - 2*floor((low + 1)/128))} {down_at} {vdd*(floor((low + 1)/64) - 2*floor((low + 1)/128))} {down_at + 1n} {vdd*(floor(low/64) - 2*floor(low/128))})
VD7 sd7 0 pwl(0 {vdd*(floor(low/128) - 2*floor(low/256))} {up_at} {vdd*(floor(low/128) - 2*floor(low/256))} {up_at + 1n} {vdd*(floor((low + 1)/128) - 2*floor((low + 1)/256))} {down_at} {vdd*(floor((low + 1)/128) - 2*floor((low + 1)/256))} {down_at + 1n} {vdd*(floor(low/128) - 2*floor(low/256))})

.control
let lsb = 4.6875m
let band = lsb/2
let up_at = 1u
let hold = 0
let largest = 0
op
let hold = v(nhold)
let largest = hold/4000

foreach low 15 31 127 239
  alterparam low = $low
  reset

  * The shared tap stays on buffer E when the lower segment is odd and on buffer O when it is even.
  let segment = floor($low/16)
  if segment - 2*floor(segment/2) = 1
    set shared = ve
  else
    set shared = vo
  end
  let stop = up_at + 2*hold
  save v(vout) v(xdut.$shared)
  tran 0.1n $&stop 0 $&largest

  * UP, THEN DOWN
  * Every figure starts from a value that fails, so a measure that fails cannot pass.
  foreach way 0 1
    if $way = 0
      set name = up
    else
      set name = down
    end
    let edge = up_at + $way*hold
    let before = edge - 10n
    let last = edge + hold - 10n
    let held = 1000
    let final = 1000
    let top = 1000
    let bottom = -1000
    let tap_held = 1000
    let tap_top = 1000
    let tap_bottom = -1000
    let back = 1000
    meas tran held find v(vout) at=$&before
    meas tran final find v(vout) at=$&last
    meas tran top max v(vout) from=$&edge to=$&last
    meas tran bottom min v(vout) from=$&edge to=$&last
    meas tran tap_held find v(xdut.$shared) at=$&before
    meas tran tap_top max v(xdut.$shared) from=$&edge to=$&last
    meas tran tap_bottom min v(xdut.$shared) from=$&edge to=$&last

    * Excursion outside the band between the old and new levels, and the shared tap's largest move
    let excursion = top - held
    if final > held
      let excursion = top - final
    end
    let below = final - bottom
    if held < final
      let below = held - bottom
    end
    if below > excursion
      let excursion = below
    end
    if excursion < 0
      let excursion = 0
    end
    let tap_move = tap_top - tap_held
    if tap_held - tap_bottom > tap_move
      let tap_move = tap_held - tap_bottom
    end
    let error = abs(v(vout) - final)
    meas tran back when error=$&band fall=last from=$&edge to=$&last
    let settle = (back - edge)*1e9
    if settle < 0
      let settle = 0
    end
    let excursion_lsb = excursion/lsb
    let tap_lsb = tap_move/lsb
    echo "vout_{$name}_{$low}_lsb = $&excursion_lsb"
    echo "tap_{$name}_{$low}_lsb = $&tap_lsb"
    echo "settle_{$name}_{$low}_ns = $&settle"
  end
end
.endc
.end
