stability measurement on an ideal loop with three crossings of 0 dB
* AMPLIFIER
* x is the inverting input and y the output. A pole at 100 Hz, two lead networks (zero 318 kHz, pole 40 MHz) and
* a pole at 20 MHz drive an inverting source behind the output resistance RY.
G1 0 n1 x 0 1m
R1 n1 0 1meg
C1 n1 0 1.6n
E2 n2 0 n1 0 1
RA2 n2 n3 50k
CA2 n2 n3 10p
RB2 n3 0 400
E4 n4 0 n3 0 1
RA4 n4 n5 50k
CA4 n4 n5 10p
RB4 n5 0 400
G6 0 n6 n5 0 10m
R6 n6 0 1meg
C6 n6 0 8f
EOUT e 0 n6 0 -1
RY e y 4k

* LOAD ON THE INVERTING INPUT
RX x 0 10k
CX x 0 20f

* LOOP BREAK
VINJ x y dc 0 ac 0
IINJ 0 x dc 0 ac 0

.control
let case = 0
let case_load = 0
set wr_singlescale
set wr_vecnames
set appendwrite

* CASES
* The same loop stands for an isolation buffer and, with twice the output resistance, for the output buffer
compose loops values 1 3
compose codes values 0 255
compose loads values 4e3 8e3
while case < 2
  let case_load = loads[case]
  alter ry = $&case_load

  alter vinj acmag = 1
  ac dec 40 100 1g
  let vx = v(x)
  let vy = v(y)
  set voltage_plot = $curplot
  alter vinj acmag = 0

  alter iinj acmag = 1
  ac dec 40 100 1g
  let iy = i(vinj)
  let ix = 1 - iy
  alter iinj acmag = 0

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
