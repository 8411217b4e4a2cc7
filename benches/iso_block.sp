iso_block
.include $ROOT/circuits/blatap_iso.spice

* BUFFER
XDUT IN FB OUT IB VDD 0 VDD 0 blatap_iso

* SUPPLY AND BIAS
VDD VDD 0 dc {vdd} ac 0
IBIAS IB 0 dc 2u

* INPUT FROM A MID-SCALE TAP
* The pulse is used by the transient only. Operating points and AC runs take the DC value.
VIN SRC 0 dc 0.9 pulse(0.3 1.5 0.1u 5n 5n 1.5u 20u)
RSRC SRC IN 35k

* LOOP BROKEN IN PLACE
* A series source from OUT to FB and a shunt source into FB, for Middlebrook's double injection
VINJ FB OUT dc 0 ac 0
IINJ 0 FB dc 0 ac 0

* FINE STRING, FINE TREE AND WIRING
* LOADREF follows the tap, so the string current stays about 0.47 uA during steps.
VOFF LOADREF SRC dc -0.075
RLOAD OUT LOADREF 160k
CLOAD OUT 0 1.5p
IOUT 0 OUT dc 0 ac 0

.control
save out fb in vdd#branch vinj#branch
set gain_min = 1000
set rout_max = 0
set pm_fast = 1000
set above_max = -1000
set pm_lp = 1000
set ugf_fast = 1e12
set psrr_10k = 1000
set psrr_1m = 1000

* SUPPLY CURRENT
alter voff dc = -0.075
op
let i_fast = -i(vdd)*1e6
set i_fast = $&i_fast
alter ibias dc = 0.4u
op
let i_lp = -i(vdd)*1e6
set i_lp = $&i_lp

* OFFSET AT MID-SCALE, NO LOAD CURRENT
alter ibias dc = 2u
alter voff dc = 0
op
let off = 1000*(v(out) - v(in))
set off_mv = $&off

* LOOP GAIN, OUTPUT RESISTANCE AND SUPPLY GAIN
foreach ib 2u 0.4u
  alter ibias dc = $ib
  foreach offset -0.075 0.075
    alter voff dc = $offset
    foreach vin 0.3 0.9 1.5
      alter vin dc = $vin

      alter @vinj[acmag] = 1
      alter @iout[acmag] = 0
      alter @vdd[acmag] = 0
      ac dec 20 0.1 1g
      let tv = -v(out)/v(fb)
      set voltage_plot = $curplot
      alter @vinj[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 20 0.1 1g
      let ti = i(vinj)/(1 - i(vinj))
      let tv = {$voltage_plot}.tv
      alter @iinj[acmag] = 0
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_db = db(loop)
      let loop_pm = 180 + cph(loop)*180/pi
      meas ac gain find loop_db at=0.1
      meas ac ugf when loop_db=0 fall=1
      meas ac pm find loop_pm at=ugf

      * The margin holds only while the loop gain stays below 0 dB past the first crossing.
      let past = 1.05*ugf
      meas ac above max loop_db from=$&past to=1g
      if above > $above_max
        set above_max = $&above
      end
      if gain < $gain_min
        set gain_min = $&gain
      end
      if $ib = 2u
        if pm < $pm_fast
          set pm_fast = $&pm
        end
        if ugf < $ugf_fast
          set ugf_fast = $&ugf
        end
      else
        if pm < $pm_lp
          set pm_lp = $&pm
        end
      end

      alter @vinj[acmag] = 0
      alter @iout[acmag] = 1
      ac dec 1 0.1 1
      let out_mag = mag(v(out))
      meas ac rout find out_mag at=0.1
      if rout > $rout_max
        set rout_max = $&rout
      end

      if $ib = 2u
        alter @iout[acmag] = 0
        alter @vdd[acmag] = 1
        ac dec 20 1k 10meg
        let supply_db = db(v(out))
        meas ac vdd_10k find supply_db at=10k
        meas ac vdd_1m find supply_db at=1meg
        let rej_10k = -vdd_10k
        let rej_1m = -vdd_1m
        if rej_10k < $psrr_10k
          set psrr_10k = $&rej_10k
        end
        if rej_1m < $psrr_1m
          set psrr_1m = $&rej_1m
        end
      end
      destroy all
    end
  end
end

* STEPS OF 1.2 V, SOURCING THE STRING
* Settling is taken to 0.5 LSB (2.34 mV) of the level held at the end of each step.
alter voff dc = -0.075
alter @vinj[acmag] = 0
alter @iout[acmag] = 0
alter @vdd[acmag] = 0
foreach ib 2u 0.4u
  alter ibias dc = $ib
  if $ib = 2u
    alter @vin[pulse] = [ 0.3 1.5 0.1u 5n 5n 1.5u 20u ]
    tran 1n 3.1u
    let t_fall = 1.6u
  else
    alter @vin[pulse] = [ 0.3 1.5 0.1u 5n 5n 10u 40u ]
    tran 5n 20.1u
    let t_fall = 10.1u
  end
  let t_rise = 0.1u
  let t_high = t_fall - 1n
  let t_end = 2*t_fall - t_rise - 1n
  meas tran v_high find v(out) at=$&t_high
  meas tran v_low find v(out) at=$&t_end
  let error_rise = abs(v(out) - v_high) - 2.34m
  let error_fall = abs(v(out) - v_low) - 2.34m
  meas tran settled_rise when error_rise=0 cross=last from=$&t_rise to=$&t_high
  meas tran settled_fall when error_fall=0 cross=last from=$&t_fall to=$&t_end
  let settle_us = 1e6*max(settled_rise - t_rise, settled_fall - t_fall)
  if $ib = 2u
    set settle_fast = $&settle_us
    meas tran rise_start when v(out)=0.6 rise=1
    meas tran rise_stop when v(out)=1.2 rise=1
    meas tran fall_start when v(out)=1.2 fall=1
    meas tran fall_stop when v(out)=0.6 fall=1
    let slew = 0.6e-6/max(rise_stop - rise_start, fall_stop - fall_start)
    set slew_fast = $&slew
  else
    set settle_lp = $&settle_us
  end
  destroy all
end

* FIGURES
let ugf_mhz = $ugf_fast/1e6
echo "gain_min_db = $gain_min"
echo "rout_ohm = $rout_max"
echo "pm_fast_deg = $pm_fast"
echo "pm_lp_deg = $pm_lp"
echo "above_db = $above_max"
echo "ugf_fast_mhz = $&ugf_mhz"
echo "psrr_10k_db = $psrr_10k"
echo "psrr_1m_db = $psrr_1m"
echo "slew_fast_v_us = $slew_fast"
echo "settle_fast_us = $settle_fast"
echo "settle_lp_us = $settle_lp"
echo "i_fast_ua = $i_fast"
echo "i_lp_ua = $i_lp"
echo "off_mv = $off_mv"
.endc
.end
