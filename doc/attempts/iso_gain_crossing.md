# Isolation buffer: gain at the ff, 3.0 V, 105 C crossing

The isolation buffer is a PMOS-input two-stage Miller amplifier in unity gain. The pair XM1 and XM2 (50u/5u) works
into the NMOS mirror XM3 and XM4 (4u/20u in 2 um fingers), and the second stage is XM6 (48u/2u) with the PMOS
source XM7 (39 fingers of 2.5u/4u, 9.75 x IB). Its own gain share is 80 dB at every input level and corner
(blatap architecture, Budgets). The drawn buffer holds it at the four sign-off corners (80.74 dB worst, ss_hot),
but the crossing ff_hot_low (ff, 3.0 V, 105 C, bcs) gives 79.56 dB. The INL row still holds there. We traced the
loss and tried three small changes on the schematic. None of them is adopted by this note.

All figures come from the schematic of `blatap_iso` in its own `iso_block` bench, without mismatch unless a sample
count is given. The base figures were made with:

    signoff sim signoff/outside_ci/crossings.toml iso_block --corner ff_hot_low --samples 0 --out build/h_gain/base -j 1
    signoff sim signoff/blatap.toml iso_block --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/h_gain/base4 -j 2

Each attempt ran the same two commands from a scratch copy of the project (`build/h_gain/projN`) whose buffer
schematic carried the change, with `--out ../runN_x` and `--out ../runN`. The runs were made at commit bac638c.

## Base figure

The crossing gives 79.56 dB. The Crossings table shows 79.55 dB because its run predates the KLU option in the
configuration, and that deck gives 79.554 dB. The bench loops over speed, load and input level, and the minimum
lies in low-power mode while the buffer sources the fine-string current at a 0.3 V input.

| loop gain at ff_hot_low, dB | 0.3 V | 0.9 V | 1.5 V |
|---|---|---|---|
| fast, sourcing (load offset -75 mV) | 83.12 | 85.45 | 85.87 |
| fast, sinking (+75 mV) | 83.48 | 85.95 | 86.40 |
| low power, sourcing | 79.56 | 80.35 | 80.58 |
| low power, sinking | 81.35 | 82.26 | 82.53 |

The same condition is the worst one at tt, ss_cold, ss_hot and ff_cold. With VDD raised to 3.6 V at the same
process and temperature (`--at vdd=3.6`) the minimum is 79.75 dB, so the low supply costs only 0.2 dB. The loss
comes from the fast process at 105 C.

## What limits the gain

Operating points were printed from a scratch copy of the bench with an `op` and device prints added inside its
loop. Its figures are identical to the bench's. The DC loop gain is the product of gm2 / (gds2 + gds4) and
gm6 / (GL + gds6 + gds7), where GL is the 160 kOhm load.

| worst condition | ss_hot | ff_hot_low |
|---|---|---|
| X (gate of XM6) | 0.557 V | 0.466 V |
| XM6 threshold | 0.568 V | 0.480 V |
| XM4 drain-source voltage above its saturation voltage | 0.320 V | 0.235 V |
| gds of XM4, XM2 | 3.44, 1.28 nS | 4.44, 1.31 nS |
| gm of XM2 | 6.09 uS | 6.28 uS |
| first stage | 62.22 dB | 60.76 dB |
| XM6 current, gm | 3.45 uA, 56.0 uS | 3.45 uA, 57.7 uS |
| GL + gds6 + gds7 | 6.25 + 0.35 + 0.01 uS | 6.25 + 0.35 + 0.01 uS |
| second stage | 18.56 dB | 18.81 dB |
| loop gain | 80.78 dB | 79.56 dB |

- No device leaves saturation. XM4 supplies 77 % of the first stage's output conductance, and its drain is held at
  the gate voltage of XM6. The fast process and 105 C lower the NMOS threshold, so X falls to 0.47 V while the
  mirror's saturation voltage stays near 0.23 V. XM4 then sits 0.24 V above saturation instead of 0.32 V, and its
  gds rises by 29 %. This costs 1.5 dB against ss_hot.
- The load sets the second stage. The 160 kOhm string is 95 % of the output conductance, so the stage gives
  gm6 times about 151 kOhm. At 105 C XM6 runs close to weak inversion (gm/ID of 16.7 /V), so gm6 grows only with
  its current.
- A 0.3 V input is 0.8 dB worse than 0.9 V because the pair has the least drain-source voltage there (gds2 1.31
  against 0.92 nS) and XM6 has only 0.3 V across it (gds6 0.35 against 0.19 uS).
- Sourcing is 1.8 dB worse than sinking because the string current is taken from XM6, which carries 3.45 uA
  instead of 4.39 uA.

The bench loads OUT with an ideal 160 kOhm, which does not follow the resistor corner. The fine string in the DAC
is rppd, about 146 kOhm at bcs and 105 C (0.51 uA across 75 mV). In a scratch copy of the bench with the load
replaced by the string's 16 rppd segments, the crossing gives 78.69 dB and ss_hot 81.74 dB. The block bench
therefore reads the crossing 0.87 dB high.

## Attempts

| run | change | aim |
|---|---|---|
| 1 | XM7 from 39 to 45 fingers (11.25 x IB, 4.5 uA at low power) | more gm6 through more XM6 current |
| 2 | XM3 and XM4 from 4u/20u to 6u/30u, three 2 um fingers, same W/L | lower gds4 at the same saturation voltage |
| 3 | XM6 from 48u/2u to 48u/3u | X higher for XM4's headroom, and lower gds6 |
| 4 | XM7 48 fingers, three rows of 16 (12 x IB, 4.8 uA at low power) | follow-up to run 1 for the string load |

Single-corner scratch runs at ff_hot_low, made with the instrumented bench, chose these values.

| scratch change | gain_min_db at ff_hot_low |
|---|---|
| XM7 42 fingers | 80.20 |
| XM7 43 fingers | 80.39 |
| XM3 and XM4 4u/30u | 78.49, worst in fast mode with XM4 only 0.13 V above saturation |
| XM3 and XM4 8u/20u | 79.70 |
| pair length 7 um | 79.41, gm2 falls by 7 % and gds2 is only a fifth of the stage's conductance |
| XM6 72u/3u | 79.33 |

Each cell below gives ff_hot_low first, then tt, ss_cold, ss_hot and ff_cold.

| run | gain_min_db | rout_ohm |
|---|---|---|
| base | 79.56, 83.74, 86.45, 80.78, 85.92 | 15.91, 9.71, 6.97, 13.83, 7.39 |
| 1 | 80.77, 84.76, 87.38, 81.89, 86.87 | 13.69, 8.52, 6.18, 12.03, 6.53 |
| 2 | 81.64, 85.82, 88.47, 82.79, 88.05 | 12.52, 7.65, 5.53, 10.97, 5.78 |
| 3 | 79.06, 82.98, 85.55, 80.15, 85.07 | 17.08, 10.77, 7.91, 15.07, 8.34 |
| 4 | 81.29, 85.21, 87.78, 82.37, 87.28 | 12.82, 8.04, 5.86, 11.31, 6.18 |

| run | pm_fast_deg | pm_lp_deg | ugf_fast_mhz |
|---|---|---|---|
| base | 78.92, 84.88, 81.63, 91.04, 77.01 | 66.39, 71.48, 76.78, 74.53, 66.71 | 2.91, 3.88, 5.73, 3.02, 4.67 |
| 1 | 80.12, 86.07, 82.85, 92.12, 78.32 | 67.60, 72.69, 77.98, 75.67, 67.98 | 2.94, 3.94, 5.85, 3.06, 4.73 |
| 2 | 77.77, 86.92, 94.67, 89.86, 81.74 | 61.82, 65.98, 70.63, 67.84, 63.23 | 2.13, 2.61, 3.45, 2.04, 3.19 |
| 3 | 73.48, 78.06, 68.23, 85.46, 69.02 | 64.01, 68.77, 73.63, 72.37, 63.25 | 2.83, 3.80, 5.69, 2.93, 4.57 |
| 4 | 80.62, 86.59, 83.42, 92.58, 78.88 | 68.11, 73.19, 78.49, 76.15, 68.51 | 2.96, 3.96, 5.90, 3.08, 4.76 |

| run | psrr_10k_db | psrr_1m_db |
|---|---|---|
| base | 62.79, 63.27, 63.05, 62.90, 63.58 | 40.83, 42.85, 44.16, 44.91, 40.93 |
| 1 | 62.79, 63.27, 63.05, 62.90, 63.58 | 41.01, 43.01, 44.30, 45.15, 41.04 |
| 2 | 62.81, 63.29, 63.08, 62.93, 63.59 | 39.75, 41.57, 42.85, 43.40, 39.90 |
| 3 | 62.78, 63.27, 63.05, 62.90, 63.57 | 41.45, 43.44, 44.72, 45.88, 41.31 |
| 4 | 62.79, 63.27, 63.05, 62.90, 63.58 | 41.09, 43.08, 44.37, 45.26, 41.10 |

| run | settle_fast_us | settle_lp_us | slew_fast_v_us |
|---|---|---|---|
| base | 0.630, 0.648, 0.744, 0.792, 0.514 | 2.58, 2.66, 2.75, 3.05, 2.33 | 3.11, 2.89, 2.57, 2.50, 3.18 |
| 1 | 0.629, 0.655, 0.753, 0.796, 0.513 | 2.57, 2.65, 2.74, 3.04, 2.32 | 3.13, 2.88, 2.58, 2.51, 3.18 |
| 2 | 0.847, 0.851, 0.842, 1.004, 0.731 | 3.73, 3.61, 3.23, 3.62, 3.18 | 2.80, 2.67, 2.53, 2.40, 2.96 |
| 3 | 0.630, 0.614, 0.786, 0.778, 0.553 | 2.59, 2.67, 2.76, 3.06, 2.33 | 3.03, 2.79, 2.55, 2.49, 3.14 |
| 4 | 0.628, 0.658, 0.750, 0.798, 0.545 | 2.57, 2.65, 2.74, 3.03, 2.32 | 3.14, 2.88, 2.60, 2.52, 3.17 |

| run | i_fast_ua | i_lp_ua | off_mv | offset at tt, 16 samples |
|---|---|---|---|---|
| base | 25.08 | 5.02 | -0.31, -0.20, -0.16, -0.28, -0.16 | mean -0.23 mV, sigma 0.45 mV |
| 1 | 28.09 | 5.62 | -0.29, -0.19, -0.15, -0.27, -0.16 | mean -0.22 mV, sigma 0.45 mV |
| 2 | 25.08 | 5.02 | -0.26, -0.16, -0.13, -0.23, -0.13 | mean -0.18 mV, sigma 0.40 mV |
| 3 | 25.08 | 5.02 | -0.27, -0.18, -0.14, -0.25, -0.15 | |
| 4 | 29.59 | 5.92 | -0.28, -0.19, -0.15, -0.26, -0.15 | |

Currents are given at ff_hot_low and vary by under 0.05 uA across corners. The 16 samples were run with
`--corner tt --samples 16` on the base and on runs 1 and 2.

- Run 1 raises gm6 from 57.7 to 65.5 uS at the worst condition (XM6 at 4.06 uA), and X rises by 10 mV, which
  lowers gds4 to 4.30 nS. The gain rises by 0.9 to 1.2 dB, both margins by 1.1 to 1.3 degrees and rejection at
  1 MHz by 0.1 to 0.2 dB. Fast settling is 0.004 to 0.009 us longer at tt, ss_cold and ss_hot.
- Run 2 lowers gds4 to 3.22 nS and gains 2.0 to 2.1 dB. The mirror's gate area grows 2.25 times, so its pole
  drops. The fast crossover falls to 2.0 to 3.5 MHz, the low-power margin loses 3.5 to 6.7 degrees, fast settling
  takes 0.10 to 0.22 us longer (1.004 us at ss_hot) and low-power settling 0.5 to 1.1 us longer. Rejection at 1 MHz
  is 1.0 to 1.5 dB lower.
- Run 3 lowers gm6 by 9.5 % while X rises by only 13 mV, so the gain falls by 0.5 to 0.9 dB. The larger gate
  capacitance at X and the lower gm6 move the output pole down, and the fast margin loses 5.4 to 13.4 degrees
  (68.2 at ss_cold).
- Run 4 adds 1.3 to 1.7 dB, and both margins gain 1.5 to 1.9 degrees. Fast settling is 0.006 to 0.010 us longer
  at tt, ss_cold and ss_hot and 0.030 us longer at ff_cold (0.545 against 0.514 us).

With the load replaced by the rppd string, as above, the crossing gives the following.

| XM7 fingers | ideal 160 kOhm | rppd string |
|---|---|---|
| 39 (base) | 79.56 | 78.69 |
| 45 (run 1) | 80.77 | 79.92 |
| 48 (run 4) | 81.29 | 80.46 |

At ss_hot, run 1 gives 82.83 dB with the string.

## Outcome

- Run 1 meets 80 dB at the crossing in the block bench with 0.77 dB to spare and keeps every margin, rejection and
  offset figure. It loses up to 0.009 us of fast settling on a share that is already missed. With the string as
  rppd it reads 79.92 dB, so it would not meet the share in the DAC's own load.
- Run 4 is the smallest change in this set that meets 80 dB with the string load (80.46 dB). It keeps the margins,
  rejection and offset. It loses 0.030 us of fast settling at ff_cold and up to 0.010 us elsewhere, on the same
  missed share.
- Runs 2 and 3 are not worth drawing. Run 2 buys its gain with margin and settling, and run 3 loses gain.

Adopting run 4 costs 4.5 uA in fast mode and 0.9 uA in low-power mode per buffer (29.6 and 5.9 uA). The two
buffers would draw 59.2 and 11.8 uA against their budget of 40 and 8 uA, and the DAC about 9 and 1.8 uA more,
against limits of 170 and 60 uA. The buffer must be redrawn. The three XM7 rows grow from 13 to 16 fingers, about
13 um longer each at the 4.38 um finger pitch, and would span about 3 to 73 um of the 107.1 um cell, across the
Metal2 trunks at 2 to 7.5 um. The floorplan therefore changes, and the core's extraction, the sign-off and the
crossings must be rerun. Run 1 costs 3.0 and 0.6 uA per buffer and needs rows of 15 fingers.

No attempt was run on the extracted buffer or in the whole-DAC benches, and runs 3 and 4 got no mismatch samples.
