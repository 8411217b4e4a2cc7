blatap_core tap voltages through both isolation buffers, segment codes 0 to 15
.include $ROOT/circuits/blatap_bias.spice
.include $ROOT/circuits/blatap_fstring.spice
.include $ROOT/circuits/blatap_ftree.spice
.include $ROOT/circuits/blatap_obuf.spice

* Each segment code is held for HOLD, long enough for a two-segment step in either speed.
.param hold = {4u + (1 - speed)*16u}

XCORE vrefl vrefh k1 k1b k2 k2b k3 k3b e0 e0b e1 e1b e2 e2b e3 e3b ibe ibo ve vo ve vo vdd 0 blatap_core
XBIAS ibias fs fsb on onb ibe ibo ibout vdd 0 blatap_bias

* LOADS: FINE STRING, FINE TREE AT FINE CODE 8, OUTPUT BUFFER
XFSTR ve f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vo 0 blatap_fstring
XFTREE ve f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vo g0 g0b g1 g1b g2 g2b g3 g3b k0 k0b fi
+ vdd 0 blatap_ftree
XOUT fi vout vout ibout fs fsb on onb vdd 0 blatap_obuf
CLOAD vout 0 5p
RLOAD vout 0 1meg

* SUPPLY, REFERENCES, BIAS
VDD vdd 0 {vdd}
VREFL srefl 0 0.3
RREFL srefl vrefl 10
VREFH srefh 0 1.5
RREFH srefh vrefh 10
VBIAS sbias 0 {vdd}
IBIAS sbias ibias 5u
VHOLD nhold 0 {hold}

* DECODER OUTPUTS
* Driven as the decoder drives them: rail to rail through 500 Ohm with 1 ns edges. Bit i of the segment code
* toggles every 2^i holds, so the code counts from 0 to 15.
VK0 sk0 0 pulse(0 {vdd} {hold} 1n 1n {hold - 1n} {2*hold})
VK0B sk0b 0 pulse({vdd} 0 {hold} 1n 1n {hold - 1n} {2*hold})
VK1 sk1 0 pulse(0 {vdd} {2*hold} 1n 1n {2*hold - 1n} {4*hold})
VK1B sk1b 0 pulse({vdd} 0 {2*hold} 1n 1n {2*hold - 1n} {4*hold})
VK2 sk2 0 pulse(0 {vdd} {4*hold} 1n 1n {4*hold - 1n} {8*hold})
VK2B sk2b 0 pulse({vdd} 0 {4*hold} 1n 1n {4*hold - 1n} {8*hold})
VK3 sk3 0 pulse(0 {vdd} {8*hold} 1n 1n {8*hold - 1n} {16*hold})
VK3B sk3b 0 pulse({vdd} 0 {8*hold} 1n 1n {8*hold - 1n} {16*hold})
RK0 sk0 k0 500
RK0B sk0b k0b 500
RK1 sk1 k1 500
RK1B sk1b k1b 500
RK2 sk2 k2 500
RK2B sk2b k2b 500
RK3 sk3 k3 500
RK3B sk3b k3b 500

* EVEN-TAP INDEX
* e = floor(k/2) + k0, with E2..E0 = min(e, 7) and E3 high at e = 8, as the decoder makes them.
VE0 se0 0 pwl(0 0 {1*hold} 0 {1*hold + 1n} {vdd} {3*hold} {vdd} {3*hold + 1n} 0 {5*hold} 0 {5*hold + 1n} {vdd} {7*hold} {vdd} {7*hold + 1n} 0 {9*hold} 0 {9*hold + 1n} {vdd} {11*hold} {vdd} {11*hold + 1n} 0 {13*hold} 0 {13*hold + 1n} {vdd})
VE0B se0b 0 pwl(0 {vdd} {1*hold} {vdd} {1*hold + 1n} 0 {3*hold} 0 {3*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {7*hold} 0 {7*hold + 1n} {vdd} {9*hold} {vdd} {9*hold + 1n} 0 {11*hold} 0 {11*hold + 1n} {vdd} {13*hold} {vdd} {13*hold + 1n} 0)
VE1 se1 0 pwl(0 0 {3*hold} 0 {3*hold + 1n} {vdd} {7*hold} {vdd} {7*hold + 1n} 0 {11*hold} 0 {11*hold + 1n} {vdd})
VE1B se1b 0 pwl(0 {vdd} {3*hold} {vdd} {3*hold + 1n} 0 {7*hold} 0 {7*hold + 1n} {vdd} {11*hold} {vdd} {11*hold + 1n} 0)
VE2 se2 0 pwl(0 0 {7*hold} 0 {7*hold + 1n} {vdd})
VE2B se2b 0 pwl(0 {vdd} {7*hold} {vdd} {7*hold + 1n} 0)
VE3 se3 0 pwl(0 0 {15*hold} 0 {15*hold + 1n} {vdd})
VE3B se3b 0 pwl(0 {vdd} {15*hold} {vdd} {15*hold + 1n} 0)
RE0 se0 e0 500
RE0B se0b e0b 500
RE1 se1 e1 500
RE1B se1b e1b 500
RE2 se2 e2 500
RE2B se2b e2b 500
RE3 se3 e3 500
RE3B se3b e3b 500

* FINE CODE 8, SPEED, ENABLE
VG3 g3 0 {vdd}
VG3B g3b 0 0
VG2 g2 0 0
VG2B g2b 0 {vdd}
VG1 g1 0 0
VG1B g1b 0 {vdd}
VG0 g0 0 0
VG0B g0b 0 {vdd}
VFS sfs 0 {speed*vdd}
RFS sfs fs 500
VFSB sfsb 0 {(1 - speed)*vdd}
RFSB sfsb fsb 500
VON son 0 {vdd}
RON son on 500
VONB sonb 0 0
RONB sonb onb 500

.control
save v(ve) v(vo) v(nhold)

* Vectors made before the first analysis live in the constant plot and outlive every later run.
let ve_taps = vector(16)
let vo_taps = vector(16)
let hold = 0
let tstop = 0
let tstep = 0
let k = 0
let at = 0
op
let hold = v(nhold)
let tstop = 16*hold
let tstep = hold/100
tran $&tstep $&tstop

* TAPS AT THE END OF EACH HOLD
* Read 2 % of a hold before the next edge, so that no edge has begun.
let ve_taps = vector(16)
let vo_taps = vector(16)
while k < 16
  let at = (k + 0.98)*hold
  meas tran ve_at find v(ve) at=$&at
  meas tran vo_at find v(vo) at=$&at
  let ve_taps[k] = ve_at
  let vo_taps[k] = vo_at
  let k = k + 1
end

setplot new
let segment = vector(16)
let ve = const.ve_taps
let vo = const.vo_taps
setscale segment
set wr_singlescale
wrdata core.txt ve vo
.endc
.end
