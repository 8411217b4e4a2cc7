blatap decoder select lines at every code, and their glitches at every segment boundary
* The code is one source. Each pin follows its bit through 500 Ohm and 1 pF, which gives edges of about 1 ns.
* In the transient the code steps up and back across each of the 15 segment boundaries, 20 ns a step.
VCODE word 0 dc 0 pwl(0 15 20n 15 20.001n 16 40n 16 40.001n 15 60n 15 60.001n 31 80n 31 80.001n 32 100n 32 100.001n 31 120n 31 120.001n 47 140n 47 140.001n 48 160n 48 160.001n 47 180n 47 180.001n 63 200n 63 200.001n 64 220n 64 220.001n 63 240n 63 240.001n 79 260n 79 260.001n 80 280n 80 280.001n 79 300n 79 300.001n 95 320n 95 320.001n 96 340n 96 340.001n 95 360n 95 360.001n 111 380n 111 380.001n 112 400n 112 400.001n 111 420n 111 420.001n 127 440n 127 440.001n 128 460n 128 460.001n 127 480n 127 480.001n 143 500n 143 500.001n 144 520n 144 520.001n 143 540n 143 540.001n 159 560n 159 560.001n 160 580n 160 580.001n 159 600n 159 600.001n 175 620n 175 620.001n 176 640n 176 640.001n 175 660n 175 660.001n 191 680n 191 680.001n 192 700n 192 700.001n 191 720n 191 720.001n 207 740n 207 740.001n 208 760n 208 760.001n 207 780n 207 780.001n 223 800n 223 800.001n 224 820n 224 820.001n 223 840n 223 840.001n 239 860n 239 860.001n 240 880n 240 880.001n 239)
BD0 sd0 0 v = {vdd}*(floor((v(word)+0.5)/1) - 2*floor((v(word)+0.5)/2))
BD1 sd1 0 v = {vdd}*(floor((v(word)+0.5)/2) - 2*floor((v(word)+0.5)/4))
BD2 sd2 0 v = {vdd}*(floor((v(word)+0.5)/4) - 2*floor((v(word)+0.5)/8))
BD3 sd3 0 v = {vdd}*(floor((v(word)+0.5)/8) - 2*floor((v(word)+0.5)/16))
BD4 sd4 0 v = {vdd}*(floor((v(word)+0.5)/16) - 2*floor((v(word)+0.5)/32))
BD5 sd5 0 v = {vdd}*(floor((v(word)+0.5)/32) - 2*floor((v(word)+0.5)/64))
BD6 sd6 0 v = {vdd}*(floor((v(word)+0.5)/64) - 2*floor((v(word)+0.5)/128))
BD7 sd7 0 v = {vdd}*(floor((v(word)+0.5)/128) - 2*floor((v(word)+0.5)/256))

XDEC d0 d1 d2 d3 d4 d5 d6 d7 fast en k0 k0b k1 k1b k2 k2b k3 k3b e0 e0b e1 e1b e2 e2b e3 e3b
+ g0 g0b g1 g1b g2 g2b g3 g3b fs fsb on onb vdd 0 blatap_dec

VDD vdd 0 {vdd}
VFAST fast 0 {vdd}
VEN en 0 {vdd}
RD0 sd0 d0 500
CD0 d0 0 1p
RD1 sd1 d1 500
CD1 d1 0 1p
RD2 sd2 d2 500
CD2 d2 0 1p
RD3 sd3 d3 500
CD3 d3 0 1p
RD4 sd4 d4 500
CD4 d4 0 1p
RD5 sd5 d5 500
CD5 d5 0 1p
RD6 sd6 d6 500
CD6 d6 0 1p
RD7 sd7 d7 500
CD7 d7 0 1p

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

* GLITCHES AT THE BOUNDARIES
* g holds across every boundary. e holds where the lower segment is odd, and there every E line must hold.
* A glitch is the largest move of a line that must hold, within a step of the edge. The delay is the last
* mid-supply crossing of a line that moves, after the pin edge.
save v(e0) v(e1) v(e2) v(e3) v(e0b) v(e1b) v(e2b) v(e3b) v(g0) v(g1) v(g2) v(g3) v(g0b) v(g1b) v(g2b) v(g3b)
tran 10p 900n 0 50p
let hold = 2e-08
let half = v(vdd)[0]/2
let e_glitch = 0
let g_glitch = 0
let e_delay = 0
let m = 1
while m < 16
  let k = 0
  while k < 2
    let edge = (3*(m - 1) + 1 + k)*hold
    let before = edge - 0.1n
    let last = edge + hold - 0.1n
    foreach line g0 g1 g2 g3 g0b g1b g2b g3b
      let held = 0
      let high = 0
      let low = 0
      meas tran held find v($line) at=$&before
      meas tran high max v($line) from=$&edge to=$&last
      meas tran low min v($line) from=$&edge to=$&last
      if high - held > g_glitch
        let g_glitch = high - held
      end
      if held - low > g_glitch
        let g_glitch = held - low
      end
    end
    foreach line e0 e1 e2 e3 e0b e1b e2b e3b
      let held = 0
      let high = 0
      let low = 0
      let after = 0
      meas tran held find v($line) at=$&before
      meas tran after find v($line) at=$&last
      meas tran high max v($line) from=$&edge to=$&last
      meas tran low min v($line) from=$&edge to=$&last
      if abs(after - held) < half
        if high - held > e_glitch
          let e_glitch = high - held
        end
        if held - low > e_glitch
          let e_glitch = held - low
        end
      else
        let crossed = 1
        meas tran crossed when v($line)=$&half cross=last from=$&edge to=$&last
        if crossed - edge > e_delay
          let e_delay = crossed - edge
        end
      end
    end
    let k = k + 1
  end
  let m = m + 1
end
let e_delay_ns = e_delay*1e9
echo "e_glitch_v = $&e_glitch"
echo "g_glitch_v = $&g_glitch"
echo "e_delay_ns = $&e_delay_ns"
.endc
.end
