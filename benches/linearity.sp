blatap static transfer over all 256 codes
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap.spice
.include $ROOT/benches/fixture.inc

VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {speed*vdd}
VD0 sd0 0 0
VD1 sd1 0 0
VD2 sd2 0 0
VD3 sd3 0 0
VD4 sd4 0 0
VD5 sd5 0 0
VD6 sd6 0 0
VD7 sd7 0 0

.control
* Vectors made before the first analysis live in the constant plot and outlive every later run.
let high = 0
let code = 0
let bits = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let b6 = 0
let b7 = 0
let out = 0
op
let high = v(vdd)
echo "# code volts" > linearity.txt

* CODE SWEEP
while code < 256
  let bits = code
  let b0 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b1 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b2 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b3 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b4 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b5 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b6 = high*(bits - 2*floor(bits/2))
  let bits = floor(bits/2)
  let b7 = high*(bits - 2*floor(bits/2))
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  alter vd6 dc = $&b6
  alter vd7 dc = $&b7
  op
  let out = v(vout)
  echo "$&code $&out" >> linearity.txt
  let code = code + 1
end
.endc
.end
