blatap power-up, enable and code steps across odd and even segments
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/function_stimulus.inc

.control
save v(vout)
tran 10n 110u
meas tran off_v max v(vout) from=1u to=12u
echo "err_v = $&err_v"
echo "off_v = $&off_v"
.endc
.end
