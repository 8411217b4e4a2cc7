blatap loop gain of each amplifier, loops opened in place
.include $ROOT/circuits/blatap_core.spice
.include $ROOT/circuits/blatap_coarse.spice
* The netlist of blatap is repeated here with a series source in each feedback wire, because blatap closes the
* loops inside. The core is the same subcircuit as in blatap, and every load stays as in the top level.

XDEC d0 d1 d2 d3 d4 d5 d6 d7 fast en K0 K0B K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B
+ G0 G0B G1 G1B G2 G2B G3 G3B FS FSB ON ONB vdd 0 blatap_dec
XBIAS ibias FS FSB ON ONB IBE IBO IBOUT vdd 0 blatap_bias
XCORE vrefl vrefh K1 K1B K2 K2B K3 K3B E0 E0B E1 E1B E2 E2B E3 E3B IBE IBO FBE FBO VE VO ON ONB vdd 0 blatap_core
XFSTR VE F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VO 0 blatap_fstring
XFTREE VE F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VO G0 G0B G1 G1B G2 G2B G3 G3B K0 K0B FI
+ vdd 0 blatap_ftree
XOUT FI FBU vout IBOUT FS FSB ON ONB vdd 0 blatap_obuf

* LOOP BREAKS
* A series source from each amplifier's output (y) to its inverting input (x), and a shunt source into x
VINJE FBE VE dc 0 ac 0
VINJO FBO VO dc 0 ac 0
VINJU FBU vout dc 0 ac 0
IINJE 0 FBE dc 0 ac 0
IINJO 0 FBO dc 0 ac 0
IINJU 0 FBU dc 0 ac 0

* REFERENCES, BIAS, LOAD
VREFL srefl 0 0.3
RREFL srefl vrefl 10
VREFH srefh 0 1.5
RREFH srefh vrefh 10
VBIAS sbias 0 {vdd}
IBIAS sbias ibias 5u
CLOAD vout 0 5p
RLOAD vout 0 1meg

* INPUTS
VDD vdd 0 {vdd}
VEN sen 0 {vdd}
VFAST sfast 0 {speed*vdd}
RFAST sfast fast 500
REN sen en 500
RD0 sd0 d0 500
RD1 sd1 d1 500
RD2 sd2 d2 500
RD3 sd3 d3 500
RD4 sd4 d4 500
RD5 sd5 d5 500
RD6 sd6 d6 500
RD7 sd7 d7 500
.include $ROOT/benches/code_pins.inc

.control
* Vectors made before the first analysis live in the constant plot and outlive every later run.
let case = 0
let case_code = 0
let case_loop = 0
set wr_singlescale
set wr_vecnames
set appendwrite

* CASES
* Each buffer at both ends of the scale, behind a reference terminal and sourcing the fine string, and behind a
* mid-scale tap (E at 127, O at 143); the output buffer at 0, 248 (40 kOhm fine-tree source) and 255
compose codes values 0 255 127 0 255 143 0 248 255
compose loops values 1 1 1 2 2 2 3 3 3
while case < 9
  let case_code = codes[case]
  let case_loop = loops[case]
  alter vcode dc = $&case_code

  * voltage injection
  if case_loop = 1
    alter vinje acmag = 1
  end
  if case_loop = 2
    alter vinjo acmag = 1
  end
  if case_loop = 3
    alter vinju acmag = 1
  end
  ac dec 40 100 1g
  if case_loop = 1
    let vx = v(fbe)
    let vy = v(ve)
  end
  if case_loop = 2
    let vx = v(fbo)
    let vy = v(vo)
  end
  if case_loop = 3
    let vx = v(fbu)
    let vy = v(vout)
  end
  set voltage_plot = $curplot
  alter vinje acmag = 0
  alter vinjo acmag = 0
  alter vinju acmag = 0

  * current injection; the series source carries the current into y
  if case_loop = 1
    alter iinje acmag = 1
  end
  if case_loop = 2
    alter iinjo acmag = 1
  end
  if case_loop = 3
    alter iinju acmag = 1
  end
  ac dec 40 100 1g
  if case_loop = 1
    let iy = i(vinje)
  end
  if case_loop = 2
    let iy = i(vinjo)
  end
  if case_loop = 3
    let iy = i(vinju)
  end
  let ix = 1 - iy
  alter iinje acmag = 0
  alter iinjo acmag = 0
  alter iinju acmag = 0

  let vx = {$voltage_plot}.vx
  let vy = {$voltage_plot}.vy
  let loop = 0*real(frequency) + loops[case]
  let code = 0*real(frequency) + codes[case]
  wrdata stability.txt loop code vx vy ix iy
  destroy all
  let case = case + 1
end
.endc
.end
