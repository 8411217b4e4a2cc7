# Isolation buffer: keep-alive attempt, gain and settling

The isolation buffer missed two of its own shares in the first cut: 77.96 dB of gain at ss_hot in low-power mode
while sourcing (share 80 dB), and 0.56 to 0.81 us of fast settling after a 1.2 V step (share 0.35 us). Design
failures (Isolation buffer: slow tail after slewing) proposed a keep-alive current into both pair drains, so that
the mirror gate does not collapse while the pair is switched fully to one side. We tried it and a few other cheap
changes in six iterations. The gain share is now met. The settling share is not, and no small change meets it.

Every iteration was run with the `iso_block` bench at the four corners:

    signoff sim signoff/blatap.toml iso_block --corner tt,ss_cold,ss_hot,ff_cold --out build/h_iso/runN -j 2

The bench now also prints `off_mv`, the output offset at a 0.9 V input with no load current in fast mode. Its
random part was taken from 16 mismatch samples at tt (`--corner tt --samples 16`). A change was kept only if it
helped without losing gain, phase margin, supply rejection or offset.

## Why the step settles slowly

- Slewing alone takes most of the share. The slew rate is 2.5 to 3.2 V/us (1.75 x IB into CC), so a 1.2 V step
  needs 0.38 to 0.48 us before linear settling begins.
- The linear tail decays with a time constant of 80 to 110 ns, well above the 40 ns that a 3.9 MHz crossover
  gives. The mirror node (about 0.6 pF on an XM3 of about 8 uS at tt) and the nulling zero (RZ CC, 72 ns) form a
  pole-zero pair near 2 MHz, under the crossover.
- The mirror gate collapses only on the falling edge (1.02 V to 0.67 V at tt). On the rising edge it is driven up
  to 1.19 V instead, and that edge is the slower one at tt (0.68 us against 0.53 us). A keep-alive current
  therefore cannot remove the tail.
- The tail node swings by about 0.9 V with the input and kicks the pair's well by 0.15 to 0.18 V. The well
  returns with the filter's 0.6 us time constant, and its gate-to-well capacitance draws about 40 nA through the
  35 kOhm tap, so IN itself is still 1.5 mV off late in the window. With the well tied to VDD in a scratch run,
  settling at tt fell from 0.68 to 0.62 us. A larger well capacitor shrinks the kick.

## Iterations

| run | change | result | kept |
|---|---|---|---|
| 0 | first cut, for reference | | |
| 1 | keep-alive of 0.25 x IB (one 2.5/4 PMOS finger) into MIR and into X | gain -1.9 dB, offset sigma doubled, settling slower | no |
| 2 | keep-alive of about IB/16 (2.5/16 PMOS) into MIR and into X | gain -0.5 dB, offset sigma +55 %, settling unchanged | no |
| 3 | XM7 from 26 to 36 fingers (6.5 to 9 x IB) | gain share met, margins up, offset unchanged | yes |
| 4 | CW from 2 to 4 pF | settling 0.03 to 0.08 us shorter, rejection at 1 MHz 5 dB higher | yes |
| 5 | tail XMT from 7 to 10 fingers (1.75 to 2.5 x IB) | fast margin 46.5 degrees at ss_cold, gain -0.6 dB | no |
| 6 | layout forms (mirror in 2 um fingers, pair in 12.5 um fingers, CW as four units, no wire loads), XM7 to 39 fingers | gain share held | yes |

In run 6 the 2 um mirror fingers that the common-centroid layout needs lowered the gain at ss_hot to 80.12 dB
(the model's narrow-width output conductance), so XM7 went from 36 to 39 fingers, which gave 80.77 dB.

Figures per run, at tt, ss_cold, ss_hot and ff_cold:

| run | gain_min_db | pm_fast_deg | pm_lp_deg |
|---|---|---|---|
| 0 | 81.17, 84.16, 77.95, 83.61 | 79.97, 75.71, 86.76, 71.50 | 67.24, 72.57, 70.60, 62.18 |
| 1 | 79.44, 82.61, 76.02, 81.82 | 78.83, 70.18, 86.45, 69.65 | 68.55, 74.00, 71.94, 63.28 |
| 2 | 80.77, 83.82, 77.49, 83.19 | 79.71, 74.51, 86.68, 71.06 | 67.56, 72.91, 70.93, 62.45 |
| 3 | 83.80, 86.53, 80.80, 86.03 | 83.05, 78.36, 89.63, 74.77 | 70.80, 76.12, 73.95, 65.89 |
| 4 | 83.80, 86.53, 80.80, 86.03 | 83.76, 79.44, 90.16, 75.68 | 70.90, 76.24, 74.02, 66.03 |
| 5 | 83.44, 86.24, 80.21, 85.71 | 72.51, 46.54, 81.69, 64.05 | 70.09, 76.71, 73.44, 64.74 |
| 6 | 83.73, 86.44, 80.77, 85.91 | 84.88, 81.63, 91.04, 77.01 | 71.48, 76.78, 74.53, 66.71 |

| run | psrr_10k_db | psrr_1m_db | rout_ohm |
|---|---|---|---|
| 0 | 63.24, 63.02, 62.86, 63.55 | 37.75, 38.99, 39.49, 36.10 | 13.42, 9.40, 19.62, 10.00 |
| 1 | 63.24, 63.01, 62.84, 63.56 | 37.59, 38.84, 39.18, 36.01 | 16.38, 11.24, 24.50, 12.28 |
| 2 | 63.24, 63.01, 62.86, 63.55 | 37.67, 38.90, 39.33, 36.05 | 14.06, 9.78, 20.67, 10.48 |
| 3 | 63.24, 63.02, 62.86, 63.55 | 37.95, 39.17, 39.78, 36.23 | 9.71, 6.97, 13.87, 7.36 |
| 4 | 63.26, 63.05, 62.89, 63.57 | 42.90, 44.21, 45.02, 40.96 | 9.71, 6.97, 13.87, 7.36 |
| 5 | 63.24, 63.02, 62.87, 63.54 | 42.46, 43.80, 44.15, 40.74 | 10.12, 7.21, 14.84, 7.64 |
| 6 | 63.27, 63.05, 62.90, 63.58 | 42.85, 44.16, 44.91, 40.93 | 9.72, 6.98, 13.85, 7.40 |

| run | slew_fast_v_us | settle_fast_us | settle_lp_us |
|---|---|---|---|
| 0 | 2.81, 2.54, 2.49, 3.17 | 0.685, 0.768, 0.810, 0.556 | 2.67, 2.76, 3.07, 2.34 |
| 1 | 2.89, 2.65, 2.60, 3.19 | 0.698, 0.770, 0.830, 0.624 | 2.52, 2.57, 2.87, 2.25 |
| 2 | 2.84, 2.57, 2.52, 3.19 | 0.688, 0.769, 0.815, 0.557 | 2.62, 2.70, 3.01, 2.30 |
| 3 | 2.86, 2.55, 2.50, 3.18 | 0.697, 0.788, 0.824, 0.595 | 2.65, 2.74, 3.03, 2.32 |
| 4 | 2.85, 2.54, 2.49, 3.18 | 0.651, 0.730, 0.794, 0.518 | 2.65, 2.74, 3.04, 2.32 |
| 5 | 4.11, 3.95, 3.79, 4.48 | 0.525, 0.723, 0.668, 0.479 | 1.90, 1.95, 2.19, 1.66 |
| 6 | 2.89, 2.57, 2.51, 3.18 | 0.648, 0.744, 0.792, 0.514 | 2.66, 2.76, 3.05, 2.33 |

| run | i_fast_ua | i_lp_ua | off_mv | offset at tt, 16 samples |
|---|---|---|---|---|
| 0 | 18.55 | 3.71 | -0.20, -0.16, -0.29, -0.16 | mean -0.23 mV, sigma 0.46 mV |
| 1 | 19.55 | 3.91 | -0.29, -0.22, -0.45, -0.23 | mean -0.19 mV, sigma 0.91 mV |
| 2 | 18.79 | 3.76 | -0.22, -0.17, -0.32, -0.18 | mean -0.12 mV, sigma 0.71 mV |
| 3 | 23.57 | 4.72 | -0.19, -0.15, -0.26, -0.15 | mean -0.22 mV, sigma 0.46 mV |
| 4 | 23.57 | 4.72 | -0.19, -0.15, -0.26, -0.15 | mean -0.22 mV, sigma 0.46 mV |
| 5 | 25.07 | 5.02 | -0.25, -0.20, -0.40, -0.20 | mean -0.28 mV, sigma 0.45 mV |
| 6 | 25.07 | 5.02 | -0.20, -0.16, -0.28, -0.16 | mean -0.23 mV, sigma 0.45 mV |

Currents vary by under 0.05 uA across corners and are given at tt.

A keep-alive source adds its own current mismatch at the pair drains, divided by the pair's transconductance of
only about 24 uS per side, so even the small one of run 2 raised the offset sigma by half. Single-corner scratch
runs were used between iterations to choose values. They showed that a smaller mirror (2/10) or a lower RZ costs
margin at low power without shortening the tail, and that a longer mirror (6/30) slows it.

## Outcome

The drawn cell was extracted and simulated in the same bench through a scratch configuration whose
`blatap_iso` entry names the layout (`signoff sim ... iso_block --corner tt,ss_hot`, then ss_cold and ff_cold).

| figure | schematic tt | drawn tt | schematic ss_hot | drawn ss_hot | drawn ss_cold | drawn ff_cold |
|---|---|---|---|---|---|---|
| gain_min_db | 83.73 | 83.70 | 80.77 | 80.74 | 86.42 | 85.89 |
| pm_fast_deg | 84.88 | 86.16 | 91.04 | 91.44 | 86.06 | 78.82 |
| pm_lp_deg | 71.48 | 69.88 | 74.53 | 72.67 | 75.10 | 65.56 |
| ugf_fast_mhz | 3.88 | 3.55 | 3.02 | 2.75 | 5.14 | 4.30 |
| psrr_10k_db | 63.27 | 62.34 | 62.90 | 61.96 | 62.17 | 62.64 |
| psrr_1m_db | 42.85 | 42.64 | 44.91 | 45.40 | 43.87 | 40.47 |
| settle_fast_us | 0.648 | 0.637 | 0.792 | 0.768 | 0.735 | 0.557 |
| settle_lp_us | 2.66 | 2.71 | 3.05 | 3.13 | 2.81 | 2.38 |

- Met: gain of at least 80 dB at every input and corner (80.74 dB worst, drawn), margin of at least 55 degrees
  (65.6 worst, low power at ff_cold) with 69.9 at tt, closed-loop output resistance under 100 Ohm (14 Ohm worst),
  supply gain below -55 dB at 10 kHz and -30 dB at 1 MHz.
- Not met: the 0.35 us fast settling share (0.51 to 0.79 us in the schematic, 0.56 to 0.77 us drawn). Meeting it needs about twice the slew rate and a
  crossover far above the mirror pole, so more tail current, a faster mirror and a stronger second stage together.
  Run 5 shows that the tail current alone loses the margin at ss_cold.
- Cost: each buffer now draws 25.1 uA in fast mode and 5.0 uA in low-power mode, against 18.6 and 3.7 uA before,
  so the two buffers exceed their budget in blatap architecture (Budgets) of 40 and 8 uA by 10 and 2 uA.

Commit: 2ca70db
