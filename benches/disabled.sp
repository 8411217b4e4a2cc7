blatap supply ramp and current with EN held low
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

* SUPPLY RAMP, DISABLED
* FAST and D7 follow the supply up so that no input sits above VDD.
* Trapezoidal integration stopped with 'Timestep too small' on the decoder's K0B line during the ramp at ss_hot,
* ss_cold, ff_cold, sf and fs with the 2.5/12.5 um isolation-buffer mirror, and Gear alone still stopped at
* ff_cold, so this deck runs with Gear and steps of at most 10 ns. At sf, Gear with 50 ns steps gave the figures
* that trapezoidal integration gave with the earlier mirror (1.502 uA, 3.34 mV).
.option method=gear
VDD vdd 0 pwl(0 0 10u {vdd})
VFAST sfast 0 pwl(0 0 10u {vdd})
VEN sen 0 0
VD0 sd0 0 0
VD1 sd1 0 0
VD2 sd2 0 0
VD3 sd3 0 0
VD4 sd4 0 0
VD5 sd5 0 0
VD6 sd6 0 0
VD7 sd7 0 pwl(0 0 10u {vdd})

.control
save i(vdd) v(vout)
tran 20n 40u 0 10n

* Every figure starts from a value that fails, so a measure that fails cannot pass.
let off_ua = 1000
let vout_off_mv = 1000
let drawn = -i(vdd)
meas tran off_a avg drawn from=30u to=40u
meas tran vout_peak max v(vout) from=0 to=40u
let off_ua = off_a*1e6
let vout_off_mv = vout_peak*1e3
echo "off_ua = $&off_ua"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
