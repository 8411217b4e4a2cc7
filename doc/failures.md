# Design failures

Each entry is a failure met in simulation, its cause and its fix. The run that showed it is named.

## Output buffer: floating plate of the switched-out low-power capacitor
- Seen in the `obuf_block` bench at ss_hot: fast settling 1.60 us, output 4.8 mV short after 2 us.
- Cause: in fast mode only the gate on the first-stage side opened the low-power Miller capacitor, so its other
  plate floated near 2.86 V. A rising step kicked it to about 3.55 V and forward-biased the switch PMOS drain into
  its well. The slow recovery coupled back onto OUT.
- Fix: a second gate shorts that capacitor through its resistor to OUT in fast mode, so no plate floats. Fast
  settling at ss_hot fell to 0.53 us.

## Output buffer: rising slew below 4 V/us in the first cut
- Seen in the `obuf_block` bench at tt: 3.29 V/us.
- Cause: the second-stage source current charged the load and a 1.54 pF Miller capacitor together.
- Fix: the input pair was moved into strong inversion, so the Miller capacitor could drop to 0.87 pF at about the
  same unity-gain frequency, and the second stage went from 26 to 30 uA. Rising slew is 4.38 V/us.

## Isolation buffer: supply rejection at 1 MHz through the input pair's well
- Seen in the `psrr` bench at tt with the first isolation buffer: 21.2 dB at 1 MHz against the limit of 20 dB.
  The coarse tree's output AE already moved by -20.8 dB, so the ripple entered at the buffer's input. The
  `iso_block` bench gave 24 to 28 dB at 1 MHz against the buffer's own 30 dB share.
- Cause: the input pair's well sat on VDD. Supply ripple reached IN through the gate-to-well capacitance and the
  body effect, and the 30 to 35 kOhm tap impedance let it stay there.
- Fix: the pair sits in its own well, fed from VDD through a 300 kOhm and 2 pF low-pass. The `iso_block` bench now
  gives 36 to 39 dB at 1 MHz. Tying the well to the tail was tried first and failed (next entry).

## Isolation buffer: input pair in triode at a 0.3 V input
- Seen in the `iso_block` bench with the pair's body on its tail.
- Cause: the mirror gates sit near 1 V, which is above gate plus threshold once the body effect is gone.
- Fix: the well stays near VDD through the filter above, so the body effect keeps the pair saturated.

## Isolation buffer: gain at ss_hot with a short mirror
- Seen in the `iso_block` bench at ss_hot: 71 dB in fast mode with a 2/20 mirror.
- Cause: the mirror's overdrive exceeded the drain voltage of its output device, which is only the second
  stage's gate voltage (about 0.7 V), so that device was in triode.
- Fix: mirror W/L of 0.2 (4/20).

## Isolation buffer: phase margin of the first cut
- Seen in the `iso_block` bench at tt: 44 degrees.
- Cause: an 8/24 mirror put its pole near 2 MHz, close to the crossover.
- Fix: a smaller, strongly inverted mirror, a larger Miller capacitor and a 65 kOhm nulling resistor whose
  left-half-plane zero sits near the fast crossover.

## Isolation buffer: slow tail after slewing (open)
- Seen in the `iso_block` bench: about 20 mV of overshoot after a 1.2 V step, 0.1 to 0.2 us to recover. Its own
  fast settling is 0.51 to 0.79 us against a 0.35 us share. The DAC's settling rows still hold (see the README).
- Cause, as first read: the mirror gate collapses while the pair is switched fully to one side, then recharges
  slowly. Later runs showed that it collapses only on the falling edge, while the rising edge is the slower one.
  Slewing at 2.5 to 3.2 V/us takes most of the share, and a pole-zero pair near 2 MHz (mirror pole and nulling
  zero) leaves a linear tail of 80 to 110 ns.
- Tried: a keep-alive current of 0.25 x IB and of IB/16 into both pair drains. The first cost 1.9 dB of gain and
  doubled the offset sigma, the second raised the offset sigma by half, and neither shortened the tail. Source
  degeneration was tried earlier and dropped, because it lost low-power gain and margin. The iterations are in
  the isolation buffer attempts note.
- Not fixed. Meeting the share needs about twice the slew rate and a crossover well above the mirror pole, so
  more tail current, a faster mirror and a stronger second stage together. It stays on the pending list.

## Settling measurement: the next edge counted in the previous window
- Seen in the `settle` bench at ff_cold: `vo_lp_us` printed 25 us, the whole window, while buffer O had settled
  2.1 us after its step.
- Cause: a window ended at the next edge's midpoint, but the decoder moves the outputs within the first
  nanoseconds of an edge, so that kick fell inside the old window.
- Fix: a window ends where the next edge leaves the 10 % band around its old level, and the sample at that time is
  left out. The test case `settle_kick_before_edge` keeps it.

## Decoder: floating stack nodes of the fine-code XOR
- Seen in two ways. The `linearity` DC sweeps at ff_cold needed dynamic gmin stepping at most codes (55 of the
  first 64 codes in low-power mode, 162 s for 64 codes), so one run took over six minutes. The `function`
  bench at fs (3.6 V, -40 C) stopped with "Timestep too small" at the first inverter of D0 (node `db0`) at
  33 us, on a code edge, and another run of it stopped at 39 us.
- Cause: the XOR was a static AOI22 of both input phases. Its series stacks have inner nodes that float while
  both devices of a stack are off, and at -40 C only the 1 TOhm node shunt holds them. A sweep of the decoder
  alone at ff_cold needed gmin stepping at 96 of 256 codes. With the decoder replaced by ideal logic, the whole
  DAC needed it once in 64 codes and took 3.5 s. The 1 TOhm shunt of the earlier fix did not hold them, and a
  1 GOhm shunt on each stack node still left 88 of 256 codes in the decoder alone.
- Fix: each XOR is a transmission-gate mux that passes the true phase of the fine bit while k0 is low and the
  complement while it is high, so every node is driven at every code. The decoder alone then needs no gmin
  stepping, the first 64 codes at ff_cold in low-power mode take 50 s (16 steppings), and `function` runs
  through at fs and at tt. The planted decoder fault now swaps the mux's select phases.

## Decoder node: time step too small (first fix, superseded)
- Seen in the `function` and `settle` benches at ss_cold with Gear integration, and in the planted decoder fault's
  `function` run at tt with trapezoidal integration: "Timestep too small" at the first inverter of D0 on a code
  edge.
- First fix: every bench runs with trapezoidal integration and a 1 TOhm node shunt (`rshunt`), which let those
  runs complete. It did not close the case at fs (entry above), where the floating XOR stack nodes were found
  to be the cause. The shunt stays, and draws 1.5 pA at 1.5 V, far below the 0.47 uA of the fine string.

## Coarse trees: closed-gate resistance stated too low
- Seen in a sweep of one closed path of the odd tree at nine corners: the netlist comment said "under 2 kOhm a
  gate over 0.3 to 1.5 V", but at ss_cold a gate measured 1.40 kOhm at 0.3 V and 2.97 kOhm at 1.5 V, at ff,
  3.0 V, 105 C it reached 3.38 kOhm, and at ss_hot 4.88 kOhm.
- Cause: the first estimate took the typical corner only.
- Fix: the comment of the coarse and fine trees states the swept range, 1.1 to 4.9 kOhm. The isolation buffer's
  block bench source of 35 kOhm stays below the worst mid-scale tap at ss_hot (about 30 kOhm of string and up to
  four gates of 4.9 kOhm, near 50 kOhm), so the stability bench, which sees the real taps, is the judge there.

## Coarse layout: Metal2 landing pads under the minimum area
- Seen in the kit's DRC of the first drawn coarse cell: the Metal2 pads under the Metal3 jumpers of the last tree
  row were 0.09 um2, under the 0.144 um2 minimum.
- Fix: the pads are 0.3 x 0.52 um.

## Linearity sweep: gmin stepping at code steps (partly open)
- Seen in the `linearity` bench: after the decoder fix above, 50 dynamic gmin steppings in 256 codes at ff_cold in
  low-power mode (49 fast), 36 at tt, 33 at ss_cold and 32 at ss_hot. Each stepping restarts the operating point
  from zero and costs about 4 s, so one run takes two to three minutes.
- Cause: at a code step Newton starts from the previous code's solution, and the decoder's select pairs (G and
  its complement, K and its complement) reach their new levels in different iterations. While a pair is not
  complementary, a tree level is open or shorted across taps, and the tree nodes, the fine tree's output and the
  isolation buffers' inputs are held only by the 1 TOhm node shunt. The PSP devices have no Newton limiting, so the
  next iterates throw the isolation buffers far from the solution (buffer O's well stood at 70 V after 100
  iterations of an operating point at code 2 started from code 1). With ideal logic driving the trees the sweep
  needs no stepping after the first point. With each complement made as VDD minus its true line, 3 remain, and
  with the decoder's outputs clamped to the rails 48 remain, so overshoot beyond the rails is not the cause.
- Tried in the bench, with the figures at integer codes unchanged to 2e-4 LSB: linear ramps of the pins between
  codes (worse), a falling sweep (15 steppings at ff_cold, 38 by code 34 at tt), falling bits before the rising
  bit (20 and 24), and pins changed one at a time in eighths of a code (17 and 14 at ff_cold, 35 and 35 at
  ss_hot, slower there). A higher DC iteration limit (itl2 of 400) kept all 50 steppings and took 565 s against
  192 s. The fixed gmin ladder (gminsteps of 3) and source stepping alone (gminsteps of 0) both stopped at the
  fourth code, and gminfactor of 100 changed nothing (50 steppings, 192 s). None was adopted.
- Not fixed. The sweep stays a DC sweep with continuation, which is still about ten times faster than an operating
  point per code. The CI time of each configuration is recorded in the README.
- Eased since: the sparse solver KLU (`klu` in the whole DAC's simulator options) keeps the same steppings (37 and
  53 in two tt samples in fast mode) but solves each matrix faster. The two samples took 128 s against 163 s
  (`signoff sim signoff/blatap.toml linearity --corner tt --samples 2 --at speed=1`, with and without `klu`, run
  side by side at commit 927d183), and every figure of the two runs agreed to the six digits printed. Every tt figure
  of the other benches agreed with the CI run at 37a7965 to within 0.0001 dB in supply rejection and exactly
  otherwise (`signoff sim` of those benches at tt with `klu`). The drawn core's own configuration gained nothing from it and keeps the default.
- Worse since the even-tap index decoder (commit b49d7fa): nearly every code steps, 230 and 256 steppings in
  two ff_cold low-power samples, which took 621 and 668 s (`signoff sim signoff/blatap.toml linearity --corner
  ff_cold --samples 2 --at speed=0`, run beside a copy of the bench with itl2 of 200, which kept 221 and 227
  steppings and took over 900 s). The 64 runs of the CI sign-off took 14387 s of one core, and CI took 2687 s
  against 1360 to 1783 s before. The cause was not traced. The new decoder has about three times the devices of
  the old one, with pass-gate muxes whose data inputs are other decoder nodes and slow first inverters on every E
  and G line, which gives the select pairs more ways to reach their levels in different iterations. Not fixed, and
  the README gives the CI time.

## Output buffer: low-power capacitor closed with the wrong charge
- Seen in the `speed_step` bench at tt: with code 255 held, VOUT fell by 509 mV (109 LSB) when FAST fell and took
  2.0 us to return within 0.5 LSB. It overshot by 111 mV when FAST rose (ss_hot: 537 mV and 2.66 us, 129 mV).
- Cause: both plates of CC2 sat at OUT in fast mode, so CC2 closed onto N1 with none of the 0.8 V that it carries
  in low-power mode, and OUT moved by its share of the Miller capacitance (0.64) times that error. The 5:1 step of
  every bias current made the overshoot, in buffer E too (48 mV at VE).
- Fix: in fast mode the first-stage plate of CC2 is held through 500 kOhm at NR, a diode at the current density
  of XM6, so CC2 carries V(N1) - V(OUT) and OUT sees only the resistor. When FAST falls, a small switch first
  bleeds the residual charge into N1, and the main switch closes about 2 us later. Peak excursion is now 0.42 to
  0.57 LSB over the four corners.

## Bias: speed step disturbed every amplifier
- Seen in the `speed_step` bench once the precharge was mended: VOUT moved by 7 mV at tt when FAST rose, with a
  single RC on the bias line.
- Cause: the gate of each second stage moves by about 110 mV at a speed change. The first stage supplies that
  Miller charge only through an input error, which is large at the low-power gain-bandwidth product (about 3e6/s).
- Fix: the reference diode gains four switched units in low-power mode, so every mirror drops to exactly a fifth,
  and that switch waits about 3 us until CC2 is in. The gate line then passes two RC sections (800 kOhm, 3 pF),
  which give every current an S-shaped ramp. The cost is a slow transition: 90 % in 13.5 to 25.5 us and 99 % in
  26 to 43 us. A sweep must start at least 45 us after FAST rises to settle as `settle_fast` states, and the
  `settle` and `supply` benches read low-power figures 50 us after FAST falls.

## Output buffer: random offset at code 0
- Seen in 30 mismatch samples of the `zero_code` bench at ss_hot: sigma 5.24 mV, worst +11.88 mV, so the 20 mV
  limit lay only 3.8 sigma away although all eight samples of CI passed.
- Cause: a 10 um2 input pair and a 15 um2 mirror. The pair runs in strong inversion, so the mirror's threshold
  mismatch reaches the input at about 1.9 times its own value.
- Fix: both devices at 6.25 times the area and the same W/L, with RZ1 at 34 kOhm and CC1 at 1.0 pF to win back
  the phase lost to the mirror pole. Sigma is now 1.97 mV and the worst sample +4.10 mV. A 1 pF capacitor from IB
  to VDD keeps the larger pair from carrying supply ripple to VOUT (the `disturb` figure had risen to 0.947 LSB
  at ss_cold).

## Output buffer: overshoot when EN rises
- Seen in the `events` bench at code 128 in fast mode: VOUT peaked 246 mV above its final 0.900 V at tt (79 mV in
  low-power mode) before settling. Before the speed-change repair it was 337 to 366 mV over the four corners.
- Cause: while disabled, XMOFF holds OUT at 0 V and N1 sits at 0 V. When EN rises, OUT slews on XM7's current
  while XM2 carries the whole tail, so XM4 holds N1 near 0.1 V. N1 reaches XM6's working point only about 70 ns
  after OUT has passed its final value. The isolation buffers' own overshoot is over before VOUT peaks.
- Fix: a weak PMOS (0.3/40) pulls N1 up while disabled and parks it near 1.2 V, so XM6 is already on when EN
  rises. The overshoot is gone in both speeds at tt. Enabling in low-power mode now settles in 5.4 us instead of
  3.3 us, because N1 and CC2 must discharge first, and the disabled current rises by about 0.8 uA. A stronger
  pull-up (1/0.4) drew 126 uA while disabled, and a kick capacitor from ON to N1 left 141 mV of overshoot.

## Isolation buffer: overshoot when EN rises from a long disabled state
- Seen in the `enable` bench on the extracted core at tt (commit be88ddb): VOUT rose 12.0 LSB past its final level
  at code 255 in fast mode, and VO rose 0.62 V past its final 0.375 V at code 0. The design review found up to
  154 mV (33 LSB) at ff_cold, code 255, and 0.72 V on the isolation buffers. The output buffer's own mend (entry
  above) had been shown at code 128 only, where the isolation buffers' overshoot is over before VOUT peaks.
- Cause: while disabled, the mirror carries no current and X, the second-stage gate, sits near 0 V. When EN
  rises, XM7 charges OUT on 9.75 times IB while XM6 is off, and the first stage needs several hundred
  nanoseconds to lift X to its working point. By then OUT has run far past the tap, and VOUT follows it.
- Fix: while disabled, a weak PMOS (XMXOFF, 0.3/40, gate on ON) feeds about a microamp into X and an NMOS switch
  (XMXS, gate on ONB) joins X to the mirror diode, so X parks at the mirror's gate voltage (0.78 V at tt on the
  schematic). XM6 is then on and holds OUT at 0 V, and after EN rises OUT slews up and settles from below. Both
  devices need ON and ONB, which blatap_iso and blatap_core now take before VDD. Parking X at VDD instead also
  removed the overshoot, but X then took 1 us to fall back to its working point. On the extracted core (commits
  ebc3249 and edc53d9, the same figures) the worst overshoot is 0.002 LSB over the four corners, codes 0, 128 and
  255 and both speeds, and the isolation buffers rise at most 7.7 mV past their final level. Settling after EN is
  1.01 to 1.50 us in fast mode and 4.65 to 6.84 us in low-power mode. The disabled current at tt rises from 0.75
  to 2.24 uA (`disabled` bench).

## Isolation buffer: pair well lags VDD during a supply ramp
- Seen in the `well_ramp` bench on the extracted core at tt (commit be88ddb, VDD 0 to 3.3 V in 1 us with EN high):
  the tail's P+ rose 0.70 V above the pair's well at code 255 (0.41 and 0.45 V at code 0). The design review saw
  a lag of 1.77 V and 0.49 to 0.53 V of forward voltage with a 2 us ramp, and no P+ substrate tie within 3 um
  of the well.
- Cause: the well reaches VDD only through the 300 kOhm, 4 pF filter (1.2 us), while the tail follows VDD. At
  code 255 the pair carries nothing until VDD passes AE plus its source-gate voltage, so the tail rides at VDD.
  A clamp with a threshold cannot hold this, and a diode large enough would spoil the filter at 10 MHz.
- Fix: a PMOS (XMBY, 2/0.4, a few fF of drain on the well) joins VDD to the well while POR is low. POR is the
  gate of two NMOS capacitors (XMPC and XMPC2, 240 um2 together) charged from VDD through a 0.3/50 PMOS (XMPR).
  It stays low through the ramp and comes within 0.7 V of VDD 3.1 us after a 1 us ramp ends at ff_cold, the
  fastest corner, against the well's own 1.2 us, and it sits at VDD in operation. A VSS P+ ring now surrounds
  the well, strapped to the mirror's ring. A first cut with XMBY at 1/0.4 and one capacitor held the 1 us ramp
  (0.147 to 0.178 V, commit 3bc176c), but scratch copies of the bench with slower ramps, which were not kept, reached 0.29 V at tt with a 3 us ramp,
  because the bypass was still weak at about 1.1 V of supply when the tail turned on. With the 2 um bypass the
  same copies give 0.10 to 0.18 V for ramps of 2, 3, 5 and 10 us at tt and ss_cold, code 255.
  In the `well_ramp` bench on the extracted core (commit edc53d9) the forward voltage is 0.141 (ff_cold) to
  0.171 V (ss_cold) over the four corners, codes 0 and 255 and both speeds.

## Well-ramp bench: time step too small at ff_cold
- Seen in the `well_ramp` bench at ff_cold with trapezoidal integration: "Timestep too small" at `db0`, the first
  inverter of D0, 0.167 us into the ramp (VDD about 0.6 V), with a 10 ns and with a 5 ns largest step. A 3 ns
  and a 2 ns largest step ran through.
- Cause: not found. It is the node of the decoder entry below, met again while the supply passes the inverters'
  threshold.
- Fix: the deck sets Gear integration for itself, which runs through at the four corners and reads within
  0.3 mV of the runs with a smaller step.

## Decoder node: time step too small in a disabled power-up
- Seen in a probe deck before the bias repair (commit 7bf62de circuits): with EN held low, VDD ramped over 10 us
  and a 50 ns largest step, the run stopped with "Timestep too small" at `db0` at 2.2 us at ss_cold.
- Cause: not found. The ramp passes through the inverters' threshold with every code pin at 0 V, and the first
  inverter of D0 is the node named in the entries above.
- Status: the same deck, now the `disabled` bench, runs through at the four corners and at sf, fs, ff_hot_low and
  ss_cold_high on the repaired circuits (commit ff944b1, with the bench as it landed at 575bcdf). Because the cause was not found, the bench stays in
  `make` at tt so that a return is seen.

## Model: slew rate read as a slope settled a third late
- Seen in the first fit of the model bench at tt: with each buffer's slew rate read as the slope of its
  full-scale step, the model's fast falling step settled 34 to 40 % later than the whole DAC's, against the
  15 % of the model_settle row.
- Cause: the buffers jump about 0.2 V within the first 20 ns of a step before they slew, which a slope leaves out.
  For the output buffer, which in fast mode tracks the isolation buffer instead of slewing, the tail of the
  full-scale step also gave too low a bandwidth (2.6 against 3.2 MHz at tt), and the model then settled about
  16 % late.
- Fix: each slew rate is now the effective one with which the model's step settles to 0.5 LSB when the block's
  own step does, and the output buffer's bandwidth comes from an added 16 LSB step (`model/fit.py`). The worst
  difference is 9.85 % (tt, fast fall) in CI at ab5afcb. The datasheet says that these slew rates are effective
  values, not the buffers' slopes. The figures before the fix come from scratch runs of the bench's transistor
  side that were not kept.

## Makefile: `make` failed on a fresh clone
- Seen by the fourth design review at commit 5f4679c: `make`, the README's main command, stopped at the first bench
  on a fresh clone, because every bench reads the drawn core's GDS and nothing had built it.
- Cause: `tt` did not depend on `layout`, and CI runs `make test`, never `make`, so the miss was not seen.
- Fix: `tt` builds the layout first, runs the model bench with the others and prints every row. On a fresh clone
  of commit 02224bb with an empty HOME, `make JOBS=2` ran through in 10 min 16 s on a loaded machine.
  With the new benches in it, `make` took 458 s on 8 cores from a fresh clone of de2c3ed, and every row printed
  was met.

## Coarse trees: glitch at every shared tap
- Seen in the `carry` bench (one-code steps across the boundaries 15, 31, 127 and 239, fast mode, tt, extracted
  core), run on a copy of commit 02224bb with the bench added: at 127 to 128 buffer E, which holds the shared tap T8 on both codes,
  moved 7.9 LSB, VOUT left the band between the two codes' levels by 2.66 LSB and took 180 ns to come within
  0.5 LSB. At ss_cold the excursion was 3.90 LSB, at ss_hot 1.67 LSB.
- First reading: the even tree decoded a leaf pair by k0 under an 8:1 tree by k3..k1, so it reached T8 through a
  new path at 127 to 128, whose nodes still held other taps. The fix was the even-tap index e = floor(k/2) + k0
  (E0..E3) and a 9:1 even tree, so that the E lines hold at every even boundary. With it (commit 340c793, same
  bench) buffer E still moved 7.2 LSB up and 6.7 LSB down, and VOUT 2.34 and 2.97 LSB: the path was not the
  main cause.
- Cause: at the same boundary the other tree moves by two taps (150 mV, T7 to T9 in the odd tree). Its output
  carries the isolation buffer's input pair (250 um2 of gate), whose charge comes from the new tap through the
  string. A scratch transient of the whole DAC at tt (schematic, the decoder of commit ab7df6b; the deck was not
  kept) showed T9 falling 73 mV and T8 43 mV within 1.4 ns, and both recovering over about 50 ns. The shared tap sits next to the new one, so it follows. The old even tree's
  path change had moved T8 the other way and hid part of it.
- Fix: capacitors from each tree's output to its select lines, one unit for every step of the tap index that a
  line makes (K1, K2, K3 with 1, 2, 4 units to AO; E0, E1, E2, E3 with 1, 2, 4, 1 units to AE), so the lines
  supply the charge as they switch. A rising output takes more charge than a falling one, because the pair's
  tail follows the lower input, so one unit cannot cancel both. Units of 15, 18 and 21 fF were run on the
  schematic at 31 and 127 at the four corners, with the worst excursion 1.37, 1.09 and 0.98 LSB. With 21 fF
  drawn (commit 4702516, extracted, fast) the excursion at 127 to 128 and back is 0.32 and 0.86 LSB at tt, 0.41
  and 1.11 at ss_cold, 0.22 and 0.72 at ss_hot and 0.56 and 1.02 at ff_cold, against 2.66 and 2.51, 3.90 and
  3.51, 1.67 and 2.10, 3.56 and 2.52 before. Part of each down-step figure is the new fine tap moving the wrong
  way while the other buffer covers 150 mV, which no change of the trees removes.
- Cost: the capacitors of the lines that are high couple VDD into AO and AE. At commit 4702516 (extracted) supply
  rejection at 1 MHz reads 26.3 to 28.5 dB over the four corners, against 35.3 to 36.1 dB before and the 20 dB
  limit, and 53.1 to 56.6 dB at 10 kHz (54.9 to 58.1 dB before, limit 45 dB). The disturbance at code 128 reads
  0.70 LSB at ss_cold (0.79 LSB in the last CI run). In low-power mode a one-code up-step across a boundary now
  overshoots by up to 0.57 LSB at tt and 0.60 LSB at ss_hot (before, only the step at 239 did, by 0.56 and
  0.60 LSB), and then takes up to 790 ns and 1.07 us to settle within 0.5 LSB.

## Decoder: fine-code XOR pulses at every segment boundary
- Seen in the transient of the `decoder` bench (every boundary up and back, 1 ns edges) on the decoder of commit
  ab7df6b: the G lines moved by up to 1.98 V at tt, where g must hold.
- Cause: at a boundary f and k0 flip together, and an XOR whose two inputs both change passes through the other
  value whatever their order. Matching the delays of the select and the data only narrows the pulse.
- Fix: each XOR output passes a slow first inverter (4 um long devices), as the E lines do. The worst move is now
  0.034, 0.035, 0.028 and 0.038 V at tt, ss_cold, ss_hot and ff_cold (commit 19509ee), and the E lines' at most
  0.044 V, at a delay from pin to E line of 3.2 to 6.2 ns.

## Whole DAC: one-code steps at 150 ns miss at mid-scale
- Seen in the `sweep` bench at a 150 ns period (four corners, extracted core). With the main line's decoder
  (commit 62e9c93) the worst end-of-period error was 1.50 LSB (ss_hot, 128 to 127) and the worst excursion
  3.93 LSB (ss_cold, 127 to 128). With the even-tap index decoder (commit befe382) they were 0.94 and 1.72 LSB.
- Cause: at a down-step across a boundary the new fine tap F1 lies next to the buffer that does not hold the
  shared tap, so it first moves one LSB the wrong way and then follows that buffer over 150 mV at a sixteenth.
  At 128 to 127, ss_cold, VE (which holds T8 on both codes) was also pushed up 16 mV while VO fell 120 mV within
  30 ns, and VOUT left the band by 1.64 LSB.
- Fix: the period is 200 ns, where the end-of-period error is 0.47 LSB at worst (ss_hot), and 0.31 LSB with the
  decoder's 21 fF charge compensation units (commit 7c14f6b, which also gives 0.60 LSB at 150 ns). The excursion
  hardly depends on the period (1.69 LSB at 200 ns, ss_cold, and 1.11 LSB with the 21 fF units) and stands in the
  pending list.

## Bias: full-scale steps settle slowly soon after FAST rises
- Seen in the `fast_wait` bench (commit 62e9c93, extracted core): a step from 0 to 255 taken 0.5 us after FAST
  rose settled in 3.49 us at ss_hot against the 2 us of the settling row, and 2.54 us at tt.
- Cause: the bias block ramps every current through two 800 kOhm and 3 pF sections after a speed change, so the
  output buffer slews on part of its fast current for several microseconds.
- Fix: none in the circuit, since the ramp keeps the speed-change excursion within 1 LSB. A sweep starts 5 us
  after FAST rises (1.47 us at ss_hot), and the `fast_wait` row holds that wait at the four corners.

## Whole DAC: supply disturbance at code 255
- Seen in the `disturb` bench once it took codes 0, 128 and 255: 1.093 LSB at ss_cold, code 255, on the main
  line's decoder (commit 62e9c93), and 1.064 LSB on the even-tap index decoder (commit befe382), against the
  1 LSB stretch limit. The row had been read at code 128 only (0.79 LSB there).
- Cause: at code 255 VE and VO move by about ±8 mV at ss_cold. Fed to one block at a time, the square wave gives
  0.42 LSB through the drawn core, 0.31 through the decoder's select lines, 0.28 through the fine tree's switch
  wells and 0.30 through the output buffer, whose supply edge kicks its tail and, through the input pair, IN.
- Fix: none committed. A 0.25 pF capacitor from the output buffer's tail to OUT gives 0.951 LSB but costs
  2.1 degrees of phase margin and up to 2 % of slew. The tries are in the disturbance attempts note.
- Since the isolation buffers' mirror went to 2.5/12.5 um the row reads 0.909 LSB (ss_cold, code 255, CI sign-off
  run at cfa80fe) and is met; why it moved was not traced, and the row has left the pending list.

## Isolation buffer: fast loop crossing at the end of a gain shelf
- Seen with the loop gain taken by double injection (`stability` bench at commit ebd9e9d, extracted core): buffer E
  in fast mode at ss_cold had 31.4 deg of phase margin at code 0 and 39.9 deg at code 255, crossing 0 dB near
  17 MHz, against 55 deg. The bench had read -V(VE)/V(FBE) with the series source alone, which runs 2 to 4 dB
  below the loop gain from 5 to 17 MHz at this loaded break, and took its first crossing near 5.5 MHz (110 deg).
- Cause: above the zero of RZ (65 kOhm) and CC the loop gain flattened at about gm1 x RZ / 2. At ss_cold, where
  gm1 and RZ are largest, that level sat 0.7 to 1.5 dB above 0 dB up to 17 MHz, where the phase nears -180 deg.
  Inputs on a reference terminal (codes 0 to 15 and 240 to 255) are the worst case, because a tap behind the
  string adds a pole at the input.
- First fix, withdrawn: RZ alone at 52 kOhm (commit 1590d3d) put the level below 0 dB, but the model's settling
  time then missed the transistors' by 28.3 % at ss_hot against 15 % (CI sign-off run at 93ae2c4, extracted
  core). While the buffer slews down XM1 is off and the mirror gates fall; with less of the tail current's drop
  across RZ to brake XM6 at the end of the slew, VE undershot by 5 to 21 mV before the mirror came back, and the
  model, fitted to that slow tail of VE, settled 0.89 us where VOUT took 0.69 us.
- Fix: the mirror at 2.5/12.5 um in place of 4/20 um (W/L kept at 0.2), whose gates recover fast enough that a
  full-scale fall of VE ends with at most 2.7 mV of undershoot (ff_cold, the model bench's block run of buffer
  E), and RZ at 43 kOhm (165 um). In the CI sign-off run at commit cfa80fe (extracted core) every isolation loop
  crosses 0 dB once, at 2.8 to 6.3 MHz in fast mode; pm_iso reads 70.7 deg at worst (ff_cold, low-power) and
  84.4 deg or more in fast mode, and model_settle 6.2 % (tt). At ss_cold, five fixed-seed mismatch samples give
  96.1 to 96.4 deg in fast mode and 78.6 to 78.9 deg in low-power mode (`signoff sim signoff/blatap.toml
  stability --corner ss_cold --samples 5 --at speed=1,0` at commit 1cad172). The fast gain margin, read from
  those runs' loop gain with a one-off script that the project does not keep, is 4.0 dB at ss_cold nominal and
  3.7 dB in the worst sample.
- Cost: the buffer's own gain falls by 3.5 dB with the shorter mirror, to 77.3 dB at ss_hot in `make blocks` at
  commit 1cad172 (80.8 dB before), so its gain share of 80 dB in the plan is now missed at ss_hot as well
  (pending list). In the CI run at cfa80fe two mismatch samples miss the INL stretch row where one did at b49d7fa
  (0.585 LSB worst), core_taps reads 0.506 LSB (0.337 at b49d7fa) and speed_peak 0.649 LSB (0.573 at b49d7fa),
  all within their limits or, for the stretch row, listed. The disturbance stretch row, missed at 1.060 LSB at
  b49d7fa and at 1.009 LSB at 93ae2c4, reads 0.909 LSB there (ss_cold, code 255); why it moved was not traced.
- Tried and left: a shorter RZ alone, or a smaller CC with more tail current, gave more phase margin but missed
  `sweep_end` (0.66 LSB at tt with RZ at half length), the low-power margin (52 to 58 deg at ff_cold) or
  `enable_over` (29 LSB at ff_cold, where the faster slewing made the output buffer overshoot), each on the
  schematic. A mirror at 3/15 um with RZ at 43 kOhm left 12 mV of undershoot at ff_cold and missed the model row
  there (23.6 %), and the same mirror with RZ at 52 kOhm kept only 2.9 dB of fast gain margin at ss_cold (both
  on the extracted core, with the changes in a scratch copy of the tree).
