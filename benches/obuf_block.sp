obuf_block: output buffer block bench

* SUPPLY AND BIAS
VSUP VDD 0 DC {vdd} AC 0
IIB IB 0 DC 4u

* MODE PINS
VFS FSD 0 DC {vdd}
RFS FSD FS 1k
VFSB FSBD 0 DC 0
RFSB FSBD FSB 1k
VON OND 0 DC {vdd}
RON OND ON 1k
VONB ONBD 0 DC 0
RONB ONBD ONB 1k

* INPUT
* RSRC is the fine tree at code 8. The loop-gain runs also take it at 1 Ohm.
VIN IND 0 DC 0.9 PULSE(0.3 1.5 1u 1n 1n 2u 4u)
RSRC IND IN 45k

XDUT IN FB OUT IB FS FSB ON ONB VDD 0 blatap_obuf

* Loop broken in place. FB is a gate, so the 0 V source injects without loading.
VINJ FB OUT DC 0 AC 1

* LOAD
RL OUT 0 1meg
CL OUT 0 5p
CWIRE OUT 0 0.3p

.control
* Each measure starts from a value that fails its target, so a failed measure cannot pass.
let vsupply = @vsup[dc]
save v(out) v(fb) i(vsup)

* LOOP GAIN
set gain_min = 1000
set pm_fast = 1000
set pm_lp = 1000
set ugf_fast = 1000
set bw_fast = 1000
foreach speed 1 0
  if $speed = 1
    alter @vfs[dc] = vsupply
    alter @vfsb[dc] = 0
    alter @iib[dc] = 4u
  else
    alter @vfs[dc] = 0
    alter @vfsb[dc] = vsupply
    alter @iib[dc] = 0.8u
  end
  foreach level 0.3 0.9 1.5
    alter @vin[dc] = $level
    foreach rsource 1 45k
      alter @rsrc[resistance] = $rsource
      ac dec 40 0.1 1g
      let loop = -v(out)/v(fb)
      let loop_db = db(loop)
      let loop_ph = 180/pi*cph(loop)
      let closed_db = db(loop/(1+loop))
      let gain_db = loop_db[0]
      let ugf = -1
      let phase_ugf = -1000
      meas ac ugf when loop_db=0 fall=1
      meas ac phase_ugf find loop_ph at=ugf
      let pm = 180 + phase_ugf
      if gain_db < $gain_min
        set gain_min = "$&gain_db"
      end
      if $speed = 1
        let bw = -1
        meas ac bw when closed_db=-3 fall=1
        if pm < $pm_fast
          set pm_fast = "$&pm"
        end
        let ugf_mhz = ugf/1e6
        let bw_mhz = bw/1e6
        if ugf_mhz < $ugf_fast
          set ugf_fast = "$&ugf_mhz"
        end
        if bw_mhz < $bw_fast
          set bw_fast = "$&bw_mhz"
        end
      else
        if pm < $pm_lp
          set pm_lp = "$&pm"
        end
      end
      echo "run speed=$speed in=$level rsrc=$rsource gain_db=$&gain_db ugf=$&ugf pm=$&pm"
      destroy all
    end
  end
end

* SUPPLY REJECTION, fast mode at mid scale
alter @vfs[dc] = vsupply
alter @vfsb[dc] = 0
alter @iib[dc] = 4u
alter @vin[dc] = 0.9
alter @rsrc[resistance] = 45k
alter @vinj[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1k 10meg
let supply_db = db(v(out))
let psrr_10k = 1000
let psrr_1m = 1000
meas ac psrr_10k find supply_db at=10k
meas ac psrr_1m find supply_db at=1meg
let psrr_10k = -psrr_10k
let psrr_1m = -psrr_1m
set psrr_10k = "$&psrr_10k"
set psrr_1m = "$&psrr_1m"
alter @vsup[acmag] = 0
destroy all

* STEPS, fast mode
tran 1n 5u 0 2n
let vhigh = -1
let vlow = -1
meas tran vhigh find v(out) at=2.95u
meas tran vlow find v(out) at=4.95u
let error_high = abs(v(out) - vhigh)
let error_low = abs(v(out) - vlow)
let t_rise = 1
let t_fall = 1
meas tran t_rise when error_high=2.34m fall=last from=1u to=2.95u
meas tran t_fall when error_low=2.34m fall=last from=3u to=4.95u
let settle_fast = 1e6*max(t_rise - 1u, t_fall - 3.001u)

* Slew between 20 and 80 % of the step
let t20 = 0
let t80 = 1
let t80f = 0
let t20f = 1
meas tran t20 when v(out)=0.54 rise=1 from=1u to=2.95u
meas tran t80 when v(out)=1.26 rise=1 from=1u to=2.95u
meas tran t80f when v(out)=1.26 fall=1 from=3u to=4.95u
meas tran t20f when v(out)=0.54 fall=1 from=3u to=4.95u
let slew_rise = 0.72/(t80 - t20)/1e6
let slew_fall = 0.72/(t20f - t80f)/1e6
let i_supply = -1
meas tran i_supply avg i(vsup) from=2.5u to=2.95u
let i_fast = -1e6*i_supply
set settle_fast = "$&settle_fast"
set slew_rise = "$&slew_rise"
set slew_fall = "$&slew_fall"
set i_fast = "$&i_fast"
destroy all

* STEPS, low-power mode
alter @vfs[dc] = 0
alter @vfsb[dc] = vsupply
alter @iib[dc] = 0.8u
alter @vin[pulse] = [ 0.3 1.5 2u 1n 1n 20u 40u ]
tran 10n 42u 0 10n
let vhigh = -1
let vlow = -1
meas tran vhigh find v(out) at=21.9u
meas tran vlow find v(out) at=41.9u
let error_high = abs(v(out) - vhigh)
let error_low = abs(v(out) - vlow)
let t_rise = 1
let t_fall = 1
meas tran t_rise when error_high=2.34m fall=last from=2u to=21.9u
meas tran t_fall when error_low=2.34m fall=last from=22u to=41.9u
let settle_lp = 1e6*max(t_rise - 2u, t_fall - 22.001u)
let i_supply = -1
meas tran i_supply avg i(vsup) from=20u to=21.9u
let i_lp = -1e6*i_supply
set settle_lp = "$&settle_lp"
set i_lp = "$&i_lp"
destroy all

* DISABLED
alter @iib[dc] = 0
alter @von[dc] = 0
alter @vonb[dc] = vsupply
alter @vin[dc] = 1.5
op
let off_out = 1000*v(out)

echo "gain_min_db = $gain_min"
echo "pm_fast_deg = $pm_fast"
echo "pm_lp_deg = $pm_lp"
echo "ugf_fast_mhz = $ugf_fast"
echo "bw_fast_mhz = $bw_fast"
echo "slew_rise_v_us = $slew_rise"
echo "slew_fall_v_us = $slew_fall"
echo "settle_fast_us = $settle_fast"
echo "settle_lp_us = $settle_lp"
echo "psrr_10k_db = $psrr_10k"
echo "psrr_1m_db = $psrr_1m"
echo "i_fast_ua = $i_fast"
echo "i_lp_ua = $i_lp"
echo "off_out_mv = $&off_out"
.endc

.end
