# Training sweep on transistors

A training sweep steps the code by one LSB at a time in fast mode. The `sweep` bench holds the whole DAC to
that use in windows of four codes around every kind of segment change: the low end (0 to 3), the odd shared
tap T1 (14 to 17), the even shared tap T2 (30 to 33), the odd shared tap T3 (46 to 49), the even shared tap T6
(94 to 97), mid-scale (126 to 129), the odd shared tap T15 (238 to 241) and the top end (252 to 255). Each
window is a run of its own. It starts at the operating point of its first code, steps up three codes and back
down, one step a period, through the fixture's 500 Ohm drivers with 1 ns edges. Each code's settled level is an
operating point of the same netlist, corner and sample, taken in the same run.

Two figures are taken for every step, and the rows take the worst over all steps and windows:

| row | figure | limit |
|---|---|---|
| `sweep_end` | error at the end of the period against the new code's settled level | 0.5 LSB |
| `sweep_peak` | excursion during the period outside the band between the old and new settled levels | 1 LSB |

The period is set once, in the rows' `at` in the project's configuration, and is 200 ns. A whole sweep of 256
codes then takes 51.2 us. Each window runs in about 20 s, so the 32 runs of both rows take about 11 minutes of
one core at the four corners (8 min 26 s for 28 runs with one job at 150 ns).

## Period

We ran the rows at 150 and 200 ns, on the decoder and core of the main line (commit 62e9c93) and on the even-tap
index decoder with its redrawn core, first as the decoder branch stood at 9b1184b (merged in commit befe382) and
then with its 21 fF charge compensation units (be1e2a4, merged in commit 7c14f6b). Worst figures in LSB,
from `signoff sim signoff/blatap.toml sweep --corner tt,ss_cold,ss_hot,ff_cold` (with `--at period=2e-7` for
200 ns), extracted core with the other blocks from their schematics:

| decoder | period | tt end / peak | ss_cold end / peak | ss_hot end / peak | ff_cold end / peak |
|---|---|---|---|---|---|
| main line, 62e9c93 | 150 ns | 0.86 / 2.68 | 1.08 / 3.93 | 1.50 / 2.14 | 0.39 / 3.57 |
| even-tap index, befe382 | 150 ns | 0.46 / 1.30 | 0.64 / 1.72 | 0.94 / 1.11 | 0.13 / 1.51 |
| even-tap index, befe382 | 200 ns | 0.19 / 1.28 | 0.20 / 1.69 | 0.47 / 1.07 | 0.20 / 1.50 |
| even-tap index, 7c14f6b | 150 ns | 0.30 / 0.89 | 0.40 / 1.15 | 0.60 / 0.80 | 0.32 / 1.00 |
| even-tap index, 7c14f6b | 200 ns | 0.31 / 0.86 | 0.16 / 1.11 | 0.30 / 0.74 | 0.30 / 1.00 |

Every worst figure lies at mid-scale. On the main line the even tree changed its path at 127 to 128, and the
peak was up to 3.93 LSB. The even-tap index removes most of it, and the 21 fF compensation units most of the
rest. At 150 ns the down-step 128 to 127 still ends 0.60 LSB away at ss_hot, so the period is 200 ns, where the
end-of-period row holds at every corner with 0.31 LSB at worst. The peak row is missed at ss_cold at both
periods, since the excursion comes early in the step (1.11 LSB at 128 to 127 and 1.002 LSB at 32 to 31, with
ff_cold at 0.995 LSB), and it stands in the pending list. A run of every one-code step at tt (training sweep on
transistors, every step) then found 96 to 95 the worst step, 1.16 LSB at tt and 1.22 LSB at ss_cold (window 94
at the four corners, commit 7c14f6b), so the rows took the window 94 to 97 as well.

## Steps at 200 ns

Every step on the even-tap index decoder with the 21 fF units (commit 7c14f6b), bold past a limit, from the run
above:

| step | tt end | tt peak | ss_cold end | ss_cold peak | ss_hot end | ss_hot peak | ff_cold end | ff_cold peak |
|---|---|---|---|---|---|---|---|---|
| 0 to 1 | 0.03 | 0.00 | 0.04 | 0.00 | 0.07 | 0.00 | 0.01 | 0.00 |
| 1 to 0 | 0.03 | 0.03 | 0.04 | 0.05 | 0.07 | 0.08 | 0.01 | 0.01 |
| 1 to 2 | 0.03 | 0.10 | 0.04 | 0.11 | 0.07 | 0.12 | 0.01 | 0.10 |
| 2 to 1 | 0.03 | 0.05 | 0.05 | 0.07 | 0.08 | 0.08 | 0.01 | 0.05 |
| 2 to 3 | 0.03 | 0.03 | 0.04 | 0.04 | 0.08 | 0.07 | 0.00 | 0.01 |
| 3 to 2 | 0.02 | 0.00 | 0.04 | 0.00 | 0.06 | 0.00 | 0.01 | 0.00 |
| 14 to 15 | 0.03 | 0.00 | 0.04 | 0.00 | 0.07 | 0.00 | 0.01 | 0.00 |
| 15 to 14 | 0.04 | 0.12 | 0.09 | 0.15 | 0.12 | 0.27 | 0.01 | 0.02 |
| 15 to 16 | 0.18 | 0.21 | 0.01 | 0.40 | 0.11 | 0.14 | 0.07 | 0.53 |
| 16 to 15 | 0.12 | 0.26 | 0.15 | 0.33 | 0.27 | 0.31 | 0.02 | 0.21 |
| 16 to 17 | 0.01 | 0.00 | 0.04 | 0.13 | 0.04 | 0.00 | 0.01 | 0.05 |
| 17 to 16 | 0.03 | 0.02 | 0.04 | 0.00 | 0.08 | 0.00 | 0.00 | 0.02 |
| 30 to 31 | 0.03 | 0.08 | 0.04 | 0.07 | 0.07 | 0.06 | 0.01 | 0.10 |
| 31 to 30 | 0.03 | 0.09 | 0.08 | 0.13 | 0.10 | 0.26 | 0.00 | 0.00 |
| 31 to 32 | 0.25 | 0.32 | 0.03 | 0.48 | 0.18 | 0.17 | 0.15 | 0.65 |
| 32 to 31 | 0.07 | 0.79 | 0.11 | **1.00** | 0.25 | 0.70 | 0.05 | 0.89 |
| 32 to 33 | 0.00 | 0.00 | 0.03 | 0.07 | 0.02 | 0.00 | 0.01 | 0.02 |
| 33 to 32 | 0.02 | 0.00 | 0.04 | 0.00 | 0.07 | 0.00 | 0.00 | 0.00 |
| 46 to 47 | 0.03 | 0.00 | 0.04 | 0.00 | 0.07 | 0.00 | 0.01 | 0.00 |
| 47 to 46 | 0.02 | 0.02 | 0.06 | 0.10 | 0.08 | 0.24 | 0.00 | 0.00 |
| 47 to 48 | 0.25 | 0.26 | 0.07 | 0.36 | 0.10 | 0.13 | 0.19 | 0.52 |
| 48 to 47 | 0.02 | 0.52 | 0.10 | 0.73 | 0.24 | 0.52 | 0.11 | 0.53 |
| 48 to 49 | 0.01 | 0.01 | 0.03 | 0.07 | 0.01 | 0.00 | 0.01 | 0.11 |
| 49 to 48 | 0.02 | 0.03 | 0.04 | 0.00 | 0.08 | 0.01 | 0.00 | 0.02 |
| 126 to 127 | 0.03 | 0.07 | 0.04 | 0.06 | 0.07 | 0.05 | 0.01 | 0.09 |
| 127 to 126 | 0.02 | 0.02 | 0.03 | 0.03 | 0.02 | 0.23 | 0.00 | 0.09 |
| 127 to 128 | 0.31 | 0.31 | 0.09 | 0.42 | 0.10 | 0.10 | 0.30 | 0.57 |
| 128 to 127 | 0.10 | 0.86 | 0.03 | **1.11** | 0.23 | 0.74 | 0.29 | 1.00 |
| 128 to 129 | 0.03 | 0.05 | 0.00 | 0.04 | 0.02 | 0.02 | 0.01 | 0.11 |
| 129 to 128 | 0.01 | 0.03 | 0.04 | 0.00 | 0.08 | 0.02 | 0.01 | 0.01 |
| 238 to 239 | 0.03 | 0.00 | 0.04 | 0.00 | 0.07 | 0.00 | 0.01 | 0.00 |
| 239 to 238 | 0.03 | 0.09 | 0.07 | 0.16 | 0.10 | 0.30 | 0.00 | 0.00 |
| 239 to 240 | 0.13 | 0.32 | 0.04 | 0.33 | 0.15 | 0.19 | 0.07 | 0.49 |
| 240 to 239 | 0.09 | 0.56 | 0.16 | 0.71 | 0.30 | 0.48 | 0.04 | 0.65 |
| 240 to 241 | 0.02 | 0.00 | 0.02 | 0.07 | 0.06 | 0.00 | 0.00 | 0.00 |
| 241 to 240 | 0.03 | 0.01 | 0.04 | 0.00 | 0.07 | 0.00 | 0.01 | 0.02 |
| 252 to 253 | 0.02 | 0.04 | 0.03 | 0.03 | 0.07 | 0.02 | 0.00 | 0.06 |
| 253 to 252 | 0.03 | 0.05 | 0.04 | 0.06 | 0.07 | 0.09 | 0.00 | 0.04 |
| 253 to 254 | 0.03 | 0.06 | 0.04 | 0.06 | 0.07 | 0.08 | 0.01 | 0.05 |
| 254 to 253 | 0.03 | 0.05 | 0.04 | 0.06 | 0.07 | 0.08 | 0.00 | 0.03 |
| 254 to 255 | 0.02 | 0.06 | 0.04 | 0.07 | 0.07 | 0.09 | 0.01 | 0.06 |
| 255 to 254 | 0.02 | 0.00 | 0.03 | 0.00 | 0.06 | 0.00 | 0.00 | 0.02 |

Steps inside a segment end within 0.08 LSB, which is the output buffer's own tail. The misses are the
down-steps 32 to 31 and 128 to 127 at ss_cold, across an even shared tap. The down-step 128 to 127 at ss_cold
ran as follows on commit befe382, where it left the band by 1.69 LSB (VE, VO and FI saved in a scratch copy of
the deck, same corner and period):

- The fine tree moves from F0 = VE to F1 within 2 ns, while VO still holds T9, so FI rises one LSB, the wrong
  way, before VO has moved. No ordering of the select lines removes this while VO must cover 150 mV.
- VO then falls 120 mV within 30 ns, and VE, which holds the shared tap T8 on both codes, is pushed up by 16 mV
  (3.4 LSB) meanwhile. F1 follows VE at 15/16, so FI reaches 3.2 LSB above the old level, and VOUT, filtered by
  the output buffer, 1.69 LSB.

The second part is what takes the peak past 1 LSB, and it lies in the isolation buffers and the core, not in
the bench.

## Code pin skew

blatap has no input register, so for the length of any skew between the code pins the trees see another code.
The skewed runs move one group of pins late (positive skew) or early against the others, at the rows' period:

- D7 at 127 to 128 and back;
- D5 against D4..D0 at 31 to 32 and back;
- D0..D3 against D4 at 15 to 16 and 47 to 48 and back.

Worst figures in LSB over the steps where the skewed pins change together with others, at 200 ns, on the
even-tap index decoder as merged in commit befe382, before the 21 fF units, extracted core. They come from the commands of `make sweep_skew`, run
with two jobs (the D7 line at zero skew from a separate run of the same command with `--at skew=0`):

| skew | steps | tt end | tt peak | ss_cold end | ss_cold peak | ss_hot end | ss_hot peak | ff_cold end | ff_cold peak |
|---|---|---|---|---|---|---|---|---|---|
| D7 early 2 ns | 127 to 128, 128 to 127 | 0.44 | 0.49 | 0.30 | 0.58 | 0.15 | 0.41 | 1.65 | 10.34 |
| D7 early 1 ns | 127 to 128, 128 to 127 | 0.28 | 0.54 | 0.10 | 0.71 | 0.14 | 0.60 | 0.40 | 0.67 |
| D7 early 0.5 ns | 127 to 128, 128 to 127 | 0.18 | 0.81 | 0.05 | 1.15 | 0.33 | 0.84 | 0.32 | 0.75 |
| aligned | 127 to 128, 128 to 127 | 0.13 | 1.28 | 0.20 | 1.69 | 0.47 | 1.07 | 0.20 | 1.50 |
| D7 late 0.5 ns | 127 to 128, 128 to 127 | 0.21 | 1.63 | 0.26 | 1.97 | 0.52 | 1.18 | 0.16 | 2.26 |
| D7 late 1 ns | 127 to 128, 128 to 127 | 0.30 | 1.89 | 0.35 | 2.31 | 0.61 | 1.32 | 0.12 | 2.67 |
| D7 late 2 ns | 127 to 128, 128 to 127 | 1.14 | 5.14 | 0.77 | 4.56 | 0.77 | 1.60 | 1.26 | 11.96 |

| skew | steps | tt end | tt peak | ss_cold end | ss_cold peak | ss_hot end | ss_hot peak | ff_cold end | ff_cold peak |
|---|---|---|---|---|---|---|---|---|---|
| D5 early 2 ns | 31 to 32, 32 to 31 | 0.31 | 0.42 | 0.17 | 0.52 | 0.30 | 0.80 | 0.21 | 0.78 |
| D5 early 1 ns | 31 to 32, 32 to 31 | 0.19 | 0.94 | 0.14 | 1.23 | 0.30 | 0.82 | 0.18 | 1.07 |
| D5 early 0.5 ns | 31 to 32, 32 to 31 | 0.19 | 0.95 | 0.14 | 1.23 | 0.30 | 0.82 | 0.11 | 1.08 |
| aligned | 31 to 32, 32 to 31 | 0.19 | 0.95 | 0.14 | 1.23 | 0.30 | 0.83 | 0.12 | 1.08 |
| D5 late 0.5 ns | 31 to 32, 32 to 31 | 0.19 | 0.95 | 0.15 | 1.24 | 0.30 | 0.83 | 0.12 | 1.09 |
| D5 late 1 ns | 31 to 32, 32 to 31 | 0.19 | 0.99 | 0.15 | 1.28 | 0.30 | 0.83 | 0.12 | 2.18 |
| D5 late 2 ns | 31 to 32, 32 to 31 | 0.24 | 2.06 | 0.25 | 2.73 | 0.46 | 1.47 | 0.05 | 2.75 |

| skew | steps | tt end | tt peak | ss_cold end | ss_cold peak | ss_hot end | ss_hot peak | ff_cold end | ff_cold peak |
|---|---|---|---|---|---|---|---|---|---|
| D0..D3 early 2 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 1.45 | 0.18 | 1.71 | 0.35 | 0.83 | 0.15 | 1.79 |
| D0..D3 early 1 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 0.84 | 0.17 | 1.15 | 0.33 | 0.74 | 0.15 | 1.10 |
| D0..D3 early 0.5 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 0.82 | 0.17 | 1.13 | 0.33 | 0.74 | 0.14 | 0.91 |
| aligned | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 0.82 | 0.16 | 1.13 | 0.33 | 0.74 | 0.14 | 0.90 |
| D0..D3 late 0.5 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 0.82 | 0.16 | 1.13 | 0.33 | 0.74 | 0.14 | 0.90 |
| D0..D3 late 1 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 0.82 | 0.16 | 1.13 | 0.33 | 0.74 | 0.14 | 0.91 |
| D0..D3 late 2 ns | 15 to 16, 16 to 15, 47 to 48, 48 to 47 | 0.16 | 1.19 | 0.17 | 1.37 | 0.33 | 0.75 | 0.14 | 1.36 |

- D5 and D0..D3 skewed by up to 0.5 ns either way move no figure by more than 0.01 LSB. At 1 ns, D5 late
  raises the ff_cold excursion to 2.18 LSB (1.08 aligned) and D0..D3 early to 1.10 LSB (0.90 aligned), and the
  other corners move by at most 0.05 LSB. At 2 ns they add up to 1.7 LSB.
- D7 is the sensitive pin. Late by 0.5 ns it adds 0.11 to 0.76 LSB to the aligned excursion, and by 2 ns it
  gives up to 12 LSB (ff_cold). Early by 0.5 or 1 ns the excursion is smaller than aligned at every corner, but
  early by 2 ns it reaches 10.3 LSB at ff_cold.
- The decoder filters every E line and XOR output against pulses shorter than about 1 ns, which agrees with
  skews under 1 ns passing mostly unseen.

An integrator must therefore keep D0..D6 within 0.5 ns of each other and D7 between 1 ns early and no later
than the other pins. Each of these skews alone leaves the excursion within 0.01 LSB of the aligned one or below
it, and the end-of-period error within 0.40 LSB. Skews of several groups at once were not run. The aligned
excursion itself missed 1 LSB at three corners on that commit (1.28, 1.69 and 1.50 LSB at tt, ss_cold and
ff_cold), and misses it at ss_cold with the 21 fF units (1.11 LSB), so no skew gives 1 LSB there until the
down-step excursion is mended. The skewed runs were not repeated with the 21 fF units.

## Wait after FAST rises

The bias currents ramp through a two-section filter after FAST rises, so a full-scale step taken soon after it
settles slowly. The `fast_wait` bench holds code 0 in low-power mode from its operating point, raises FAST, waits
the time set in the row's `at`, and steps from 0 to 255 and back to 0, 4 us apart. Its figure is the slower of
the two settling times to 0.5 LSB. Settling time in us, from
`signoff sim signoff/blatap.toml fast_wait --corner tt,ss_cold,ss_hot,ff_cold --at wait=...` on the main line's
decoder and core (commit 62e9c93), extracted core:

| wait, us | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.5 | 2.54 | 2.23 | 3.49 | 2.04 |
| 1 | 2.34 | 2.11 | 3.18 | 1.86 |
| 2 | 1.98 | 1.87 | 2.68 | 1.53 |
| 3 | 1.65 | 1.67 | 2.28 | 1.27 |
| 3.25 | 1.34 | 1.62 | 2.19 | 1.20 |
| 3.5 | 1.30 | 1.58 | 2.10 | 0.96 |
| 3.75 | 1.27 | 1.54 | 2.00 | 0.93 |
| 4 | 1.24 | 1.50 | 1.88 | 0.91 |
| 5 | 1.13 | 1.37 | 1.47 | 0.85 |
| 7 | 0.98 | 1.20 | 1.28 | 0.74 |

The rising step is the slower one at every wait. The shortest wait that holds 2 us at the four corners is 4 us
(1.88 us at ss_hot, while 3.75 us gives 2.003 us). On the even-tap index decoder (commit befe382) the same
command at 4 and 5 us gave 1.24 and 1.13 us at tt, 1.50 and 1.37 us at ss_cold, 1.97 and 1.47 us at ss_hot and
0.91 and 0.85 us at ff_cold, so 4 us still holds there, by 0.03 us. The row `fast_wait` is set at a wait of
5 us, which leaves 0.5 us of margin at ss_hot, and the datasheet states that wait.
