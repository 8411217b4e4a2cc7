blatap decoder select lines at every code
.include $ROOT/benches/code_pins.inc

XDEC d0 d1 d2 d3 d4 d5 d6 d7 fast en k0 k0b k1 k1b k2 k2b k3 k3b e0 e0b e1 e1b e2 e2b e3 e3b
+ g0 g0b g1 g1b g2 g2b g3 g3b fs fsb on onb vdd 0 blatap_dec

VDD vdd 0 {vdd}
VFAST fast 0 {vdd}
VEN en 0 {vdd}
RD0 sd0 d0 500
RD1 sd1 d1 500
RD2 sd2 d2 500
RD3 sd3 d3 500
RD4 sd4 d4 500
RD5 sd5 d5 500
RD6 sd6 d6 500
RD7 sd7 d7 500

.control
save v(vdd) v(word) v(k0) v(k1) v(k2) v(k3) v(e0) v(e1) v(e2) v(e3) v(e0b) v(e1b) v(e2b) v(e3b) v(g0) v(g1) v(g2) v(g3)
dc vcode 0 255 1
set wr_singlescale
wrdata decoder.txt v(e0) v(e1) v(e2) v(e3) v(e0b) v(e1b) v(e2b) v(e3b) v(g0) v(g1) v(g2) v(g3)

* EXPECTED LINES
* Vectors named after nodes would replace the nodes' voltages, so the expected values take other names.
* e = floor(k/2) + k0; E2..E0 carry min(e, 7) and E3 is high at e = 8. g = f xor (15 k0).
let code = v(word)
let half = v(vdd)[0]/2
let segment = floor(code/16 + 1/32)
let step = code - 16*segment
let odd = segment - 2*floor(segment/2)
let index = floor(segment/2) + odd
let top = floor(index/8)
let capped = index - top
let count = length(code)
let wrong = count*(mean(abs((v(e3) gt half) - top)) + mean(abs((v(e3b) lt half) - top)))
let bit = 0
foreach line e0 e1 e2
  let want = floor(capped/2^bit) - 2*floor(capped/2^(bit + 1))
  let wrong = wrong + count*mean(abs((v($line) gt half) - want))
  let bit = bit + 1
end
let bit = 0
foreach line e0b e1b e2b
  let want = floor(capped/2^bit) - 2*floor(capped/2^(bit + 1))
  let wrong = wrong + count*mean(abs((v($line) lt half) - want))
  let bit = bit + 1
end
let bit = 0
foreach line g0 g1 g2 g3
  let want = abs(floor(step/2^bit) - 2*floor(step/2^(bit + 1)) - odd)
  let wrong = wrong + count*mean(abs((v($line) gt half) - want))
  let bit = bit + 1
end

* MARGIN
* The select line closest to mid-supply over all codes
let margin = half
foreach line e0 e1 e2 e3 e0b e1b e2b e3b g0 g1 g2 g3
  let distance = abs(v($line) - half)
  if vecmin(distance) < margin
    let margin = vecmin(distance)
  end
end
echo "select_errors = $&wrong"
echo "select_margin_v = $&margin"
.endc
.end
