blatap output disturbance from a 50 mV 10 MHz square wave on VDD
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_pins.inc

* fast mode; the square wave starts at 2 us
VDD vdd 0 pulse({vdd} {vdd+0.05} 2u 1n 1n 49n 100n)
VEN sen 0 {vdd}
VFAST sfast 0 {vdd}

.control
* Vectors made before the first analysis live in the constant plot and outlive every later run.
let lsb = 4.6875m
let code = 0
let case = 0
let worst = 0
let peak_lsb = 1000

* CODES
* The specification names no code, so the bottom, the mid-scale and the top code are all taken.
compose codes values 0 128 255
save v(vout)
while case < 3
  let code = codes[case]
  alter vcode dc = $&code
  tran 0.5n 7u
  let quiet = 1000
  let peak = 1000
  meas tran quiet avg v(vout) from=1.5u to=2u
  let moved = abs(v(vout) - quiet)
  meas tran peak max moved from=2u to=7u
  let code_peak = peak/lsb
  echo "peak_lsb_code$&code = $&code_peak"
  if code_peak > worst
    let worst = code_peak
  end
  let case = case + 1
end

let peak_lsb = worst
echo "peak_lsb = $&peak_lsb"
.endc
.end
