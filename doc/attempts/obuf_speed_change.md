# Output buffer: speed change with a code held

In the first cut the low-power Miller capacitor CC2 had both plates at OUT in fast mode. When FAST fell with
code 255 held, CC2 closed onto N1 with none of the 0.8 V that it carries in low-power mode, and VOUT fell by
109 LSB at tt. When FAST rose, the 5:1 step of every bias current overshot VOUT by 111 mV. We reworked the
precharge of CC2 and shaped the bias step in seven iterations. The speed-change targets (to_fast_us at most 2,
to_lp_us at most 20, peak_lsb at most 1) now hold at every corner with margin. The cost is a slow bias transition, given at the end.

Every iteration was run from a scratch copy of the output buffer and the bias block, with the `speed_step` deck
and a few more saved nodes, then the final circuit with the project's configuration:

    signoff sim signoff/blatap.toml speed_step --corner tt,ss_cold,ss_hot,ff_cold --out build/h_obuf/fin_speed_step -j 1

All figures are from the schematic of the output buffer, the bias block and the decoder, with the extracted
core.

## What the first cut showed

- The dip when FAST falls is the charge error of CC2. Its share of the Miller capacitance is 1.5 / 2.36, and
  0.64 times the 0.8 V error at code 255 is the 509 mV dip.
- Buffer E took part too. At tt, code 255, VE fell by 25 mV when FAST fell and rose by 48 mV when FAST rose,
  because its own second stage sees the same 5:1 step. The shaping therefore belongs in the bias block, where
  all three currents are made.
- Any bias ramp moves the gate of each second stage by about 110 mV (N1 of the output buffer went from 0.696 V
  to 0.582 V). The first stage supplies the Miller charge for that move only through an input error, so VOUT is
  off by about dV(N1)/dt divided by the gain-bandwidth product. In low-power mode this product is near 3e6/s,
  so a ramp that keeps VOUT within 2 mV needs several microseconds.
- The precharge target follows the load. With XM6 at the density of a diode replica, V(N1) - V(NR) is +3.0 mV at
  code 0 and -7.4 mV at code 255 at tt, from the load current and the drain voltage of XM6. Closed at once, that
  error alone moves VOUT by about 4.5 mV.

## Iterations

| run | change | result at tt | kept |
|---|---|---|---|
| 0 | first cut, for reference | peak 108.6 LSB, to_lp 2.01 us | |
| 1 | CC2 held at a diode replica NR through 300 kOhm in fast mode (OUT plate stays at OUT); its N1 switch gated through an RC of 0.5 us; the reference diode gains four switched units in low-power mode and the gate line of every mirror gets one RC of 2 us | peak 2.99 LSB, to_fast 1.40 us, to_lp 4.66 us | yes |
| 2 | a bleed path (XMW) through the same resistor closes at once, the strong switch about 2 us later (weak inverter); the bias filter 3 us; mirrors enabled by drain switches | peak 1.38 LSB; the bias started after 0.25 us, before the strong switch | yes |
| 3 | longer delays, so the bias starts after the strong switch; slow pull-down of the strong switch | peak 1.45 LSB; rising edge +7 mV from the start of the single RC, at low-power gm | yes |
| 4 | two RC sections in the gate line, triode NMOS resistors (0.5/100) and 3 pF | peak 0.36 LSB (0.32 to 0.54 over corners), but 90 % of the bias transition took 22 us at tt and 36 us at ss_hot | no |
| 5 | triode resistors of 0.5/50 | peak 0.69 LSB at tt, 0.91 at ff_cold; transition time spread by 3.5 times over corners | no |
| 6 | rppd resistors of 800 kOhm instead, with the new input stage and compensation of the offset repair | peak 0.42 to 0.58 LSB over corners | yes |
| 7 | 1 pF from the output buffer's IB line to VDD, for the supply disturbance (see Output buffer: random offset at code 0) | peak 0.42 to 0.57 LSB over corners | yes |

A held charge from the start of a sweep and a plate driven on OUT were not tried, since the plan rules both
out. A replica that held the OUT plate at IN was dropped by reading: IN is driven through up to 45 kOhm of fine
tree, and CC2 would have put a 70 ns pole there and kicked the replica by tens of microamperes on every step.

## Final circuit

- In fast mode XMT and the 500 kOhm XRT hold the first-stage plate of CC2 at NR, a diode at the current density
  of XM6, fed by one unit of XM7. CC2 thus carries V(NR) - V(OUT) and OUT sees only the resistor, which settles
  CC2 within a few microseconds of a full-scale step.
- When FS falls, XMT opens and XMW connects the same resistor to N1, so the few millivolts of precharge error
  bleed into N1 over about 0.75 us while the bias is still at its fast value. The strong switch XMNS closes about
  2 us later, when its gate G2, pulled up by a weak PMOS, passes threshold.
- The bias block switches four more units into its reference diode in low-power mode, so every mirror drops to
  exactly a fifth. That switch is delayed by another weak pull-up by about 3 us, after XMNS has closed.
- The gate line of every mirror passes two RC sections of 800 kOhm and 3 pF. The S-shaped ramp starts slowly,
  which the rising edge needs because the gain-bandwidth product is then at its low-power value.
- When FS rises, G2 falls within about 0.2 us, so CC2 leaves before the bias rises, and the bias delay node is
  pulled down at once.
- EN low now opens the drain of each mirror instead of pulling its gate down, so the filtered gate line keeps its
  charge and enabling needs no ramp.

## Figures

| corner | to_fast_us before | after | to_lp_us before | after | peak_lsb before | after |
|---|---|---|---|---|---|---|
| tt | 0.498 | 0 | 2.005 | 0 | 108.56 | 0.465 |
| ss_cold | 0.388 | 0 | 2.026 | 0 | 96.58 | 0.423 |
| ss_hot | 0.595 | 0 | 2.644 | 0 | 114.32 | 0.483 |
| ff_cold | 0.424 | 0.128 | 1.518 | 0.033 | 106.79 | 0.573 |

A figure of 0 means that VOUT never left the 0.5 LSB band. With the planted fault `obuf_plate_on_out`, which
ties the precharge switch to OUT as in the first cut, the same bench at tt gave a peak of 22.1 LSB (code 255,
FAST falling) and to_lp_us of 2.79.

## Cost: a slow bias transition

The bias currents now take a while to reach their new values. A scratch bench held code 128, switched FAST and
followed the filtered gate line (the iteration-6 circuit, whose bias block is the final one). The deck was not
kept, so its command is not recorded.

| corner | rise, 50 / 90 / 99 % | fall, 50 / 90 / 99 % |
|---|---|---|
| tt | 5.8 / 16.7 / 32.2 us | 8.7 / 19.5 / 34.7 us |
| ss_cold | 6.8 / 19.7 / 37.7 us | 10.6 / 23.3 / 40.9 us |
| ss_hot | 7.0 / 20.3 / 38.7 us | 12.4 / 25.5 / 43.2 us |
| ff_cold | 4.7 / 13.5 / 26.2 us | 6.3 / 15.0 / 27.5 us |

Percentages are of the swing of the gate line, which sets the logarithm of each current. Note the following:

- A sweep that starts within about 15 us of FAST rising runs on part of the fast bias, so its first steps settle
  more slowly than `settle_fast` states.
- The `settle` deck steps the code 10 us after FAST falls and the `supply` deck averages 20 to 30 us after it.
  Both now read the low-power figures partly in transition (settling optimistic, current slightly high).
- A shorter filter raises the peaks about in proportion. Run 5 shows about 0.9 LSB at ff_cold with half the time.

Commit: 08e8193 (schematic of the output buffer and bias block, extracted core). The function, supply, linearity and zero_code runs were made before the 1 pF capacitor on IB of that commit was added.
