iso_block

* DEVICE UNDER TEST
XDUT IN FB OUT IB VDD 0 blatap_iso

* SUPPLY AND BIAS
VDD VDD 0 dc {vdd} ac 0
IBIAS IB 0 dc 2u

* INPUT THROUGH THE TAP TREE IMPEDANCE
VIN SRC 0 dc 0.9 pulse(0.3 1.5 0.2u 5n 5n 19.8u 40u)
RSRC SRC IN 35k

* LOOP BROKEN IN PLACE
VINJ FB OUT dc 0 ac 1

* FINE STRING AND TREE LOAD
VOFF LOADREF SRC dc -0.075
RLOAD OUT LOADREF 160k
CLOAD OUT 0 1.5p
IOUT 0 OUT dc 0 ac 0

.control
save all

* LOOP GAIN
set gain_min = 1000
set pm_fast = 1000
set pm_lp = 1000
set ugf_fast = 1000
foreach ib 2u 0.4u
  alter ibias dc = $ib
  foreach offset -0.075 0.075
    alter voff dc = $offset
    foreach vin 0.3 0.9 1.5
      alter vin dc = $vin
      ac dec 40 0.1 1g
      let loop = -v(out)/v(fb)
      let loop_db = db(loop)
      let loop_ph = 180 + cph(loop)*180/pi
      meas ac gain find loop_db at=0.1
      meas ac ugf when loop_db=0 fall=1
      meas ac pm find loop_ph at=ugf
      echo "ib=$ib offset=$offset vin=$vin gain=$&gain ugf=$&ugf pm=$&pm"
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
    end
  end
end
.endc
.end
