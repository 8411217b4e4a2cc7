# blatap datasheet

blatap is an 8-bit dual-resistor-string voltage DAC for IHP SG13G2, built as hard IP to bias the varactors of
an optical receiver's continuous-time equalizer. A 16-segment coarse string between VREFL and VREFH feeds two
isolation buffers, odd taps to one and even taps to the other, and a 16-step fine string between the buffers
feeds the output buffer. The odd and even steering keeps the output monotonic whatever the buffer offsets are,
and nothing is trimmed. FAST selects fast mode for training sweeps or low-power mode for static hold, and EN low
turns every bias off and pulls VOUT to VSS.

## Function

The code is D7..D0, with D7..D4 selecting the coarse segment and D3..D0 the fine step. The output follows

    VOUT = VREFL + code x (VREFH - VREFL) / 256,    code = 128 D7 + 64 D6 + ... + 2 D1 + D0

With the references at 0.3 V and 1.5 V one LSB is 4.6875 mV, code 0 gives 0.3 V and code 255 gives 1.4953 V
(VREFH less one LSB). There is no clock and no register. VOUT follows the code pins directly.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | the only supply (the substrate is VSS) |
| VREFL, VREFH | input | 0.3 V, 1.5 V | ends of the coarse string (VREFH sources about 10 uA) |
| IBIAS | input | 0.7 to 1.0 V | 5 uA into a diode-connected NMOS |
| D7..D0 | input | 0 or VDD | code |
| FAST | input | 0 or VDD | high for fast mode, low for low-power mode |
| EN | input | 0 or VDD | low turns every bias off and pulls VOUT to VSS |
| VOUT | output | 0.3 to 1.5 V | DAC output, for 5 pF in parallel with 1 MOhm |

The digital pins swing to VDD because VDD is the only supply. The devices are sg13_hv MOSFETs, rppd resistors
and MIM capacitors, and the range is -40 to 105 C.

## Performance in both speeds

The figures in this section come from the sign-off run that CI makes, `bash .ci/run` on a clean clone at
commit cfa80fe, which runs `signoff run signoff/blatap.toml` and ended SIGNOFF OPEN, with the project's own
`sweep_peak` row in the pending list. Every bench simulates the drawn core (the coarse
string, both coarse trees and both isolation buffers) from its extracted layout with capacitance only, and the
fine string, fine tree, decoder, output buffer and bias block from their schematics with estimated wire loads.
Every transistor figure in the two tables below is therefore from the extracted core and schematic blocks.
The three model rows compare the real-number model with those transistors (model_settle, model_static) or
judge the model alone (model_inl). The run's
values file labels every row "schematic", although the core in every bench is the extracted one.

The run covers four corners. The static rows also take eight fixed-seed mismatch samples at each corner and
speed, and the other rows run without mismatch.

| corner | transistors | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 3.0 V | -40 C | wcs |
| ss_hot | ss | 3.0 V | 105 C | wcs |
| ff_cold | ff | 3.6 V | -40 C | bcs |

Each row gives the least and greatest value over the corners and samples, and the mean at tt (over its eight
samples where the row has them). The rows and limits are locked with the specification, except the three
speed-change rows, enable_over, well_forward, the two sweep rows, fast_wait and model_inl, which the project adds
in its own configuration. `python3 scripts/datasheet_table.py
build/signoff` generated both tables from that run.

| figure | row | fast limit | fast min | fast tt | fast max | low-power limit | low-power min | low-power tt | low-power max |
|---|---|---|---|---|---|---|---|---|---|
| \|DNL\| over all 256 codes | `dnl` | <= 0.5 LSB | 0.013 | 0.0248 | 0.037 | <= 0.5 LSB | 0.0137 | 0.0254 | 0.0397 |
| \|INL\| after an endpoint fit | `inl` | <= 1 LSB | 0.0941 | 0.296 | 0.546 | <= 1 LSB | 0.118 | 0.307 | 0.585 |
| \|INL\| after an endpoint fit, stretch | `inl_stretch` | <= 0.5 LSB | 0.0941 | 0.296 | 0.546 | <= 0.5 LSB | 0.118 | 0.307 | 0.585 |
| smallest step between adjacent codes | `monotonic` | >= 0 LSB | 0.964 | 0.976 | 0.987 | >= 0 LSB | 0.962 | 0.975 | 0.986 |
| \|VOUT(0) - 0.3 V\| | `zero_code` | <= 20 mV | 0.0154 | 1.83 | 3.5 | <= 20 mV | 0.0627 | 1.73 | 3.08 |
| settling of 0-255-0 steps to 0.5 LSB | `settle_fast, settle_lp` | <= 2 us | 0.574 | 0.709 | 0.873 | <= 20 us | 2.95 | 3.65 | 4.49 |
| current, reference and bias included, code 255 | `current_fast, current_lp` | <= 170 uA | 109 | 109 | 109 | <= 60 uA | 34.1 | 34.1 | 34.1 |
| phase margin, isolation buffers | `pm_iso` | >= 55 deg | 84.4 | 89.4 | 96.3 | >= 55 deg | 70.7 | 74.9 | 78.7 |
| phase margin, output buffer | `pm_out` | >= 55 deg | 70.8 | 77.5 | 82.8 | >= 55 deg | 75.1 | 77.1 | 79.6 |
| recovery to 0.5 LSB after a change into this speed | `speed_to_fast, speed_to_lp` | <= 2 us | 0 | 0 | 0.224 | <= 20 us | 0 | 0 | 0.0329 |

| figure | row | speed | limit | min | tt | max |
|---|---|---|---|---|---|---|
| supply rejection at 10 kHz, code 128 | `psrr_10k` | fast | >= 45 dB | 53.1 | 54.9 | 56.6 |
| supply rejection at 1 MHz, code 128 | `psrr_1m` | fast | >= 20 dB | 25.6 | 26.9 | 28.1 |
| disturbance, 50 mV 10 MHz on VDD, stretch | `disturb` | fast | <= 1 LSB | 0.607 | 0.658 | 0.909 |
| whole-circuit error, tt row | `function_tt` | both | <= 20 mV | 0.586 | 0.586 | 0.586 |
| whole-circuit error | `function` | both | <= 20 mV | 0.324 | 0.586 | 1.38 |
| peak excursion at a speed change | `speed_peak` | both | <= 1 LSB | 0.433 | 0.471 | 0.649 |
| overshoot after EN rises, codes 0, 128 and 255 | `enable_over` | both | <= 1 LSB | 0.000853 | 0.0111 | 0.0341 |
| tail-to-well forward voltage, 1 us supply ramp | `well_forward` | both | <= 300 mV | 141 | 152 | 171 |
| one-code step error at the end of 200 ns | `sweep_end` | fast | <= 0.5 LSB | 0.0064 | 0.189 | 0.392 |
| one-code step excursion outside the two levels | `sweep_peak` | fast | <= 1 LSB | 0.0595 | 0.532 | 1.21 |
| settling 5 us after FAST rises | `fast_wait` | fast | <= 2 us | 0.842 | 1.13 | 1.47 |
| model settling against the transistors' | `model_settle` | both | <= 15 % | 2.37 | 6.16 | 6.16 |
| model static output against the transistors' | `model_static` | both | <= 0.5 LSB | 0.00979 | 0.00979 | 0.0266 |
| INL of the fitted model, all 256 codes | `model_inl` | both | <= 1 LSB | 0.00531 | 0.016 | 0.0344 |

Note the following about these rows:

- The current rows are specified at tt only. They are read at code 255, where the load draws the most.
- A recovery of 0 us means that VOUT never left the 0.5 LSB band of the held code.
- Stretch rows are printed and gate nothing. The INL stretch row is missed by two of the eight mismatch samples
  (sample 4, 0.54 to 0.58 LSB at every corner and speed, and sample 6, 0.50 to 0.55 LSB at five of the eight) and
  stands in the pending list. The disturbance stretch row is met (0.909 LSB at ss_cold, code 255).
- The sweep rows run fast mode only, in windows of four codes around each kind of segment change. sweep_peak is
  missed at ss_cold (1.21 LSB) and ff_cold (1.09 LSB) and stands in the pending list. Every other row is met.
- The three planted faults were caught in the same run: the decoder fault by function_tt (38.1 mV), the output
  buffer fault by speed_peak (17.4 to 27.7 LSB) and the fine-string fault by model_inl (3.18 to 3.19 LSB at the
  four corners).

The benches at the crossings of the specification's ranges and at sf and fs are in the crossing runs note, and
the code-0 output over 30 mismatch samples is in the zero-code spread note.

The plots below are drawn by `scripts/plot_datasheet.py`, which takes the run folders and prints the run behind
each plot. It needs matplotlib. The transfer, settling, supply-rejection and speed-step plots were drawn from the
`build/signoff/blatap` folder of the CI run at commit cfa80fe (`python3 scripts/plot_datasheet.py
build/signoff/blatap --plot transfer --plot settle --plot psrr --plot speed_step`).

### Static transfer

![Transfer curve, INL and DNL](img/datasheet_transfer.png)

Transfer curve, INL after an endpoint fit and DNL at tt in fast mode, mismatch sample 1 (extracted core,
schematic blocks). Data from `spec/linearity/tt_speed_1_sample_1` of the sign-off run at commit cfa80fe.

The INL rises and falls with a period of two segments (32 codes). This is the pattern that the offset difference
of the two isolation buffers makes, on top of the coarse string's own mismatch, and an endpoint fit cannot remove
it. The difference changes the width of alternate segments but makes no step at a segment boundary, and DNL
sees only a sixteenth of it.

### Settling

![Settling of full-scale steps in both speeds](img/datasheet_settle.png)

Full-scale steps from code 0 to 255 and back in both speeds at tt and ss_hot, zoomed to 3 LSB around the final
value (extracted core, schematic blocks). The grey band is the 0.5 LSB settling band, and each legend gives the
settling time that the project's measurement finds. Data from `spec/settle/tt` and `spec/settle/ss_hot` of the
sign-off run at commit cfa80fe.

### Supply rejection

![Supply rejection against frequency](img/datasheet_psrr.png)

Rejection from VDD to VOUT at code 128 in fast mode at tt (extracted core, schematic blocks). Data from `spec/psrr/tt` of the
sign-off run at commit cfa80fe.

## Speed changes

FAST may change while a code is held, as it does at the end of every training sweep. After each change the bias
currents ramp through a two-section filter, reaching 99 % of their new values within 26 to 43 us over the four
corners (schematic bias block with the extracted core, a scratch bench at commit 08e8193, given in the output
buffer speed-change attempts note, whose deck was not kept, so its command cannot be named). Steps taken earlier run on part of the
fast bias and settle more slowly. A training sweep should start at least 5 us after FAST rises: the `fast_wait`
row holds a full-scale step taken after that wait to 2 us of settling at the four corners (1.47 us at ss_hot),
and the shortest wait that holds is 4 us (training sweep on transistors note, extracted core).

![Output while FAST changes with a code held](img/datasheet_speed_step.png)

VOUT less its value just before FAST falls, at codes 0, 128 and 255, while FAST falls and rises again at tt
(extracted core, schematic blocks). The bump about 2.5 us after FAST falls coincides with the delayed switches
of the output buffer's compensation (about 2 us) and of the bias reference (about 3 us), given in the design
failures note. The slow movement follows the bias ramp. The `speed_peak` row takes each excursion from the
value at the end of each hold instead. Data from `spec/speed_step/tt` of the sign-off run at commit cfa80fe.

## Training sweep

A training sweep steps the code by one LSB every 200 ns in fast mode, so that 256 codes take 51.2 us, and starts
at least 5 us after FAST rises. The `sweep` rows hold one-code steps up and down through windows around every
kind of segment change (both ends, the odd shared taps T1, T3 and T15, the even shared taps T2 and T6, and
mid-scale) at the four corners. The error at the end of each period is at most 0.39 LSB (`sweep_end`, limit
0.5 LSB, ff_cold, 95 to 96). The excursion outside the band between the old and new levels reaches 1.21 LSB at
ss_cold and 1.09 LSB at ff_cold, at a down-step across the even shared tap T6, against the 1 LSB of the
`sweep_peak` row, which stands in the pending list (0.94 LSB at tt, 0.83 LSB at ss_hot). These figures come from
the CI sign-off run at commit cfa80fe (extracted core). Every step at tt is in the training sweep note on every step. At 150 ns
the end-of-period error reaches 0.60 LSB at ss_hot (training sweep on transistors note, commit 7c14f6b).

The code pins are not registered, so for the length of any skew between them the trees see another code. An
integrator must keep D0..D6 within 0.5 ns of each other, and D7 between 1 ns early and no later than the other
pins. Each such skew alone changes the excursion by at most 0.01 LSB. D7 late by 0.5 ns adds 0.11 to 0.76 LSB at
127 to 128, and by 2 ns up to 12 LSB at ff_cold. These figures come from the skewed runs of the `sweep` bench
(`make sweep_skew`) at commit befe382, before the decoder's 21 fF compensation units, and were not repeated
since.

## Enable and supply ramp

When EN rises after a long disabled state, VOUT rises from below to its level with no overshoot past 1 LSB
(`enable_over`, codes 0, 128 and 255 in both speeds, 0.034 LSB at worst, ff_cold, in the CI sign-off run at commit
cfa80fe),
and settles within 0.65 to 1.44 us in fast mode and 2.6 to 6.8 us in low-power mode (the same run's enable bench). While disabled, each isolation
buffer's second-stage gate is parked at its mirror. During a supply ramp of 1 us with EN high, each input pair's
filtered well is held to VDD through a bypass switch until a power-on node rises, and the tails' junctions to
their wells stay at 0.14 to 0.17 V (`well_forward`, limit 0.3 V, four corners, the same run).

## Supply current

| current at tt | fast | low-power | source |
|---|---|---|---|
| VDD, VREFH and IBIAS together, code 255 | 109.1 uA | 34.1 uA | sign-off run, extracted core, schematic blocks |
| limit | 170 uA | 60 uA | specification |
| each isolation buffer in its own bench | 25.1 uA | 5.0 uA | block runs note, schematic |
| output buffer in its own bench | 42.1 uA | 8.4 uA | block runs note, schematic |

The block figures come from `make blocks` at commit 1cad172, with an ideal bias current in each bench. The rest, about 17 uA in fast mode and 16 uA in low-power mode, goes to the coarse
string (1.2 V across about 122 kOhm, 9.8 uA by calculation), the 5 uA into IBIAS and the bias branches. The
low-power current is read 50 us after FAST falls, once the bias has settled.

With EN held low through a supply ramp, VDD draws 1.33 to 3.65 uA at the four sign-off corners and 1.50 to
3.30 uA at sf, fs, ff_hot_low and ss_cold_high, and VOUT stays under 4.7 mV (extracted core, schematic blocks, the
`disabled` bench at commit f2be8e7: `signoff sim signoff/blatap.toml disabled --corner tt,ss_hot,ss_cold,ff_cold`
and `signoff sim signoff/outside_ci/crossings.toml disabled --corner sf,fs,ff_hot_low,ss_cold_high --samples 0`).
The bench has no row and the sign-off run does not run it. Since the isolation buffers park their second-stage
gates while disabled, VDD draws 2.25 uA at tt with EN low, against 0.75 uA in the same bench on the circuits of
commit 02224bb.

## Area

The drawn core measures 24653 um2, as `signoff run signoff/blatap_core.toml` reported it in the same CI run
(drawn layout). That configuration signs the core off alone: DRC clean, LVS matched, and its tap INL row met.

![blatap_core as drawn](img/blatap_core.png)

The other blocks are not drawn yet. We estimate each from the device area of its schematic (W x L of every
MOSFET, rppd resistor and MIM capacitor), scaled by the drawn core's ratio of area to device area, 2.11. The
total leaves out the wiring between blocks and any ring or pad frame around the macro. The table was generated
by the same `python3 scripts/datasheet_table.py build/signoff`.

| block | device area (um2) | area (um2) | source |
|---|---|---|---|
| `blatap_dec` | 223 | 471 | estimate |
| `blatap_bias` | 6555 | 13848 | estimate |
| `blatap_core` | 11670 | 24653 | drawn |
| `blatap_fstring` | 693 | 1464 | estimate |
| `blatap_ftree` | 78 | 164 | estimate |
| `blatap_obuf` | 4239 | 8955 | estimate |
| `blatap` | 23458 | 49554 | estimate |

The bias block is the largest of the estimated blocks because its filter holds two 3 pF capacitors and two
800 kOhm resistors.

## Real-number model

`model/blatap.sv` is a real-number SystemVerilog model of the whole DAC for Icarus Verilog 13. It has the DAC's
code, FAST and EN inputs and gives VOUT, VE and VO as reals. Its static output is

    VOUT = VE + (VO - VE) x phi(t) + offset

where VE and VO are the coarse taps that the code steers to each isolation buffer, t is the fine tap (f on even
segments, 16 - f on odd ones) and phi(t) is the share of the fine string below F(t). Each buffer follows its
target at its slew rate until the error is small enough for its bandwidth, and then as a first-order system. The
model steps every 1 ns, and the exponential update is exact in the linear region.

The `model` bench of `signoff/blatap.toml` fits the parameters at each corner from block simulations: the 17 taps
in both speeds from the drawn core with its real loads, the fine string's 16 segment fractions, the output
buffer's offset, and the slew rate and bandwidth of the isolation and output buffers in both speeds. It then
runs the whole DAC on transistors and the model on the same stimuli. The slew rates are effective values. Each is
the rate at which the model's full-scale step settles to 0.5 LSB when the block's own step does, so they lie below
the slopes on the waveforms (3.1 against about 4.5 V/us for the output buffer's rising step at tt) and must not be
quoted as the buffers' slew rates.

The figures below are from the model bench of the CI sign-off run at commit cfa80fe, at the four corners. The
transistor side is the extracted core with schematic blocks, and the rest is model.

| corner | settling, transistors (fast rise, fast fall, lp rise, lp fall), us | settling, model, us | worst settling difference (limit 15 %) | worst static difference at 16 codes (limit 0.5 LSB) | model INL (limit 1 LSB) |
|---|---|---|---|---|---|
| tt | 0.709, 0.671, 3.59, 3.65 | 0.704, 0.630, 3.46, 3.53 | 6.2 % | 0.010 LSB | 0.016 LSB |
| ss_cold | 0.788, 0.756, 3.85, 3.86 | 0.800, 0.752, 3.76, 3.77 | 2.4 % | 0.014 LSB | 0.016 LSB |
| ss_hot | 0.873, 0.838, 4.40, 4.49 | 0.870, 0.799, 4.26, 4.32 | 4.6 % | 0.011 LSB | 0.005 LSB |
| ff_cold | 0.574, 0.520, 2.89, 2.95 | 0.606, 0.491, 2.77, 2.86 | 5.6 % | 0.027 LSB | 0.034 LSB |

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output buffer offset, fast and low-power, uV | 60, 32 | 37, 22 | 78, 37 | 44, 28 |
| isolation buffers, fast: rise and fall rate (V/us), bandwidth (MHz) | 2.97, 3.87, 2.52 | 3.13, 3.79, 1.96 | 2.83, 3.67, 1.83 | 2.76, 3.96, 5.33 |
| isolation buffers, low-power | 0.61, 0.62, 1.17 | 0.55, 0.58, 1.20 | 0.53, 0.57, 0.91 | 0.69, 0.68, 1.61 |
| output buffer, fast | 3.10, 4.89, 3.16 | 4.34, 5.44, 2.41 | 4.84, 4.55, 2.23 | 3.15, 7.23, 3.97 |
| output buffer, low-power | 0.48, 0.46, 0.60 | 0.42, 0.42, 0.58 | 0.42, 0.41, 0.42 | 0.55, 0.53, 0.88 |

The model's INL is small because the fit has no mismatch. A slip in the fine string (one unit typed ten times too
long, `tests/faults/fstring_length_typo.patch`) raises the model's INL to 3.18 to 3.19 LSB at the four corners,
so the `model_inl` row catches it in CI (run at cfa80fe).

### Training sweep

`make sweep` runs the model through codes 0 to 255 in fast mode at tt and ss_hot and then pulls FAST low with
code 255 held. The shortest step period at which every code of the model settles to 0.5 LSB before the next is
90 ns at both corners. The transistors do not show that period: one-code steps across a segment boundary need
200 ns, which is the period that the `sweep` rows hold and the one this datasheet states (51.2 us for 256 codes,
training sweep on transistors note). When FAST falls the model's output moves by at most 0.42 LSB (ss_hot). Note
that the model switches its parameters at once, while the circuit's bias ramps after a speed change, so a sweep
must still start 5 us after FAST rises. The model's results are in the training sweep note (`doc/sweep.md`). That note was written at commit 3cbea9d, before the isolation buffers' mirror changed (1cad172), and `make sweep` was not run again since.

### INL yield

`make yield` draws the model's static parameters 500 times from the mean and covariance of 30 mismatch samples
of the block simulations at ss_hot (the drawn core's taps in both speeds, the fine string and the output buffer's
offset) and judges each draw on the worse speed. Every draw meets the DNL, INL, monotonic and code-0 rows, and
490 of 500 meet the 0.5 LSB INL stretch row. INL has a mean of 0.22 LSB, a sigma of 0.11 LSB and a worst draw of
0.72 LSB. The eight transistor samples that CI takes at ss_hot lie inside the spread for DNL, INL and the
smallest step. At code 0 three of them (4.9 to 6.4 mV) lie in the worst 3 % of the draws, whose signed sigma is
2.2 mV, while the whole DAC's own 30 samples in the zero-code spread note give 2.64 mV. The model's code-0
spread, taken from separate block samples, is therefore somewhat narrow. The full results are in the yield note
(`doc/yield.md`). That note was written at commit 927d183, before the isolation buffers' mirror changed (1cad172), and `make
yield` was not run again since, although the smaller mirror may widen the buffers' offset spread, on which the
INL depends.

![Yield histograms](img/datasheet_yield.png)

Figures of 500 model draws at ss_hot (model, with parameter spreads from the extracted core and schematic
blocks), from `make yield` at commit 927d183, drawn by `python3 scripts/plot_datasheet.py build/yield --plot yield`.

## Later work

### Second output

The specification plans a second output that shares the coarse string, for a differential bias pair. The coarse
trees drive only the gates of the isolation buffers' input pairs. A second set of trees would therefore load the
string taps with capacitance but draw no steady current from them. The change alters the architecture and goes
through the design review before any circuit work.

### Core-voltage interface

The digital pins now swing from 0 to VDD, because the specification names VDD as the only supply. A later mode
adds level shifters so that the code, FAST and EN can come from core-voltage logic. The decoder is built from
sg13_hv transistors and runs at VDD. The shifters would sit ahead of its input inverters.
