# blatap

blatap is an 8-bit dual-resistor-string voltage DAC for IHP SG13G2. It biases the varactors that tune the
continuous-time equalizer of an optical receiver. The output runs from 0.3 V to 1.5 V in 4.6875 mV steps
(0.3 V + code x 1 LSB), stays monotonic, and drives 5 pF in parallel with 1 MOhm. A fast mode serves training
sweeps and a low-power mode serves static hold. It runs from one VDD of 3.0 to 3.6 V over -40 to 105 C, with
sg13_hv devices, rppd resistors and MIM capacitors only.

Odd coarse taps reach one isolation buffer and even taps the other, so the tap shared by two adjacent segments
never changes buffer when the code crosses between them. The fine string between the two buffers is read in the
opposite direction on odd segments, by XOR gates on the fine code.

```
VREFH ─┬─ coarse string ─┬─ odd tree  (T1, T3 .. T15; k3..k1) ──────────── AO ─ [iso O] ─ VO ─┐
       │  16 x 7.6 kOhm  │                                                                    │ fine string
VREFL ─┘  dummy ends     └─ even tree (T0, T2 .. T16; e3..e0) ───────────── AE ─ [iso E] ─ VE ─┤ 16 x 10 kOhm
                                                                                              │ F0 = VE .. F16 = VO
D7..D0, FAST, EN ─ [decoder: both phases, e = floor(k/2) + k0, g = f xor k0] ─ fine tree (leaf by k0, g3..g0) ── FI ─ [output buffer] ─ VOUT
IBIAS ─ [bias: one current per amplifier, x1 fast, x1/5 low-power, off with EN low]
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | the only supply; the substrate is VSS |
| VREFL, VREFH | input | 0.3 V, 1.5 V | ends of the coarse string (VREFH sources about 10 uA) |
| IBIAS | input | about 0.8 V | 5 uA into a diode-connected NMOS |
| D7..D0 | input | 0 or VDD | code; D7..D4 is the segment k, D3..D0 the fine step f |
| FAST | input | 0 or VDD | high for fast mode |
| EN | input | 0 or VDD | low turns every bias off and pulls VOUT to VSS |
| VOUT | output | 0.3 to 1.5 V | DAC output |

## Results

The figures below come from the sign-off run that CI makes, `signoff run signoff/blatap.toml` at commit cfa80fe
(`bash .ci/run` on a clean clone with an empty HOME), which ended SIGNOFF OPEN with one row of the project's own,
`sweep_peak`, in the pending list. The datasheet (`doc/datasheet.md`) gives every row's least, typical and
greatest figure in both speeds, the model's parameters, the yield and the plots. Every bench simulates
`blatap_core` from its extracted layout (capacitance only) and the other blocks from their schematics with
estimated wire loads. Each figure is the worst over the four corners (tt; ss at 3.0 V and -40 C; ss at 3.0 V and
105 C; ff at 3.6 V and -40 C), over both speeds where the row has them, and over eight fixed-seed mismatch samples
for the static rows.

| row | figure | limit | worst | where | source |
|---|---|---|---|---|---|
| dnl | \|DNL\| | <= 0.5 LSB | 0.040 LSB | ss_hot, low-power, sample 4 | extracted core |
| inl | \|INL\|, endpoint fit | <= 1 LSB (stretch 0.5) | 0.585 LSB | ss_hot, low-power, sample 4 | extracted core |
| monotonic | smallest step | >= 0 LSB | 0.962 LSB | ss_hot, low-power, sample 6 | extracted core |
| zero_code | \|VOUT(0) - 0.3 V\| | <= 20 mV | 3.50 mV | ss_hot, fast, sample 3 | extracted core |
| settle_fast | settling 0-255-0, fast | <= 2 us | 0.873 us | ss_hot | extracted core |
| settle_lp | settling 0-255-0, low-power | <= 20 us | 4.49 us | ss_hot | extracted core |
| psrr_10k | supply rejection, 10 kHz | >= 45 dB | 53.1 dB | ss_hot | extracted core |
| psrr_1m | supply rejection, 1 MHz | >= 20 dB | 25.6 dB | ss_hot | extracted core |
| current_fast | current, fast | <= 170 uA | 109.1 uA | tt | extracted core |
| current_lp | current, low-power | <= 60 uA | 34.1 uA | tt | extracted core |
| pm_iso | phase margin, isolation buffers | >= 55 deg | 70.7 deg | ff_cold, low-power | extracted core |
| pm_out | phase margin, output buffer | >= 55 deg | 70.8 deg | ff_cold, fast | extracted core |
| function_tt | whole-circuit error, tt | <= 20 mV | 0.59 mV | tt | extracted core |
| function | whole-circuit error | <= 20 mV | 1.38 mV | ss_hot | extracted core |
| disturb | disturbance, 50 mV 10 MHz on VDD, codes 0, 128, 255 (stretch) | <= 1 LSB | 0.909 LSB | ss_cold, code 255 | extracted core |
| speed_to_fast | recovery after FAST rises, codes 0, 128, 255 (own row) | <= 2 us | 0.224 us | ss_hot | extracted core |
| speed_to_lp | recovery after FAST falls, codes 0, 128, 255 (own row) | <= 20 us | 0.033 us | ff_cold | extracted core |
| speed_peak | peak excursion at a speed change (own row) | <= 1 LSB | 0.649 LSB | ss_hot | extracted core |
| enable_over | overshoot after EN rises, codes 0, 128, 255 (own row) | <= 1 LSB | 0.034 LSB | ff_cold | extracted core |
| well_forward | tail-to-well forward voltage, 1 us supply ramp (own row) | <= 0.3 V | 0.171 V | ss_cold | extracted core |
| sweep_end | one-code step error at the end of 200 ns (own row) | <= 0.5 LSB | 0.392 LSB | ff_cold, step from 95 to 96 | extracted core |
| sweep_peak | one-code step excursion (own row) | <= 1 LSB | 1.207 LSB, missed | ss_cold, step from 96 to 95 | extracted core |
| fast_wait | settling of 0-255-0, 5 us after FAST rises (own row) | <= 2 us | 1.466 us | ss_hot | extracted core |
| model_settle | model settling against transistors | <= 15 % | 6.2 % | tt | model against extracted core |
| model_static | model static output against transistors, 16 codes | <= 0.5 LSB | 0.027 LSB | ff_cold | model against extracted core |
| model_inl | INL of the fitted model, 256 codes (own row) | <= 1 LSB | 0.034 LSB | ff_cold | model |

The isolation buffers' margins were also read at ss_cold in five fixed-seed mismatch samples (`signoff sim
signoff/blatap.toml stability --corner ss_cold --samples 5 --at speed=1,0` at commit 1cad172, extracted core):
78.6 to 78.9 degrees in low-power mode and 96.1 to 96.4 degrees in fast mode, where each fast loop crosses 0 dB
once. At the crossing of ss, 3.6 V and -40 C they read 78.6 and 96.5 degrees (crossings note).

In the same run all three planted faults were caught. The decoder fault (`tests/faults/dec_xor_phase.patch`, the XOR
of fine bit 3 with k0 in the wrong phase) turned function_tt from met to missed (38.1 mV), and the output buffer
fault (`tests/faults/obuf_plate_on_out.patch`, both plates of the low-power capacitor at OUT in fast mode) turned
speed_peak from met to missed (17.4 to 27.7 LSB). The fine-string fault (`tests/faults/fstring_length_typo.patch`,
one unit typed ten times too long) turned the model's own INL row, model_inl, from met to missed: 3.18 to 3.19 LSB
at the four corners.

The drawn core signs off alone in `signoff run signoff/blatap_core.toml` at the same commit: SIGNOFF PASS, with
DRC clean, LVS matched, and a worst tap INL (`core_taps`, limit 1 LSB) of 0.506 LSB (ss_hot, low-power,
sample 8). Its planted layout fault (`tests/faults/core_swapped_inputs.patch`, the tree outputs routed to the
wrong buffers) fails LVS.

CI took 5693 s on 8 cores at commit cfa80fe (`bash .ci/run` on a clean clone), with the two configurations run
side by side: 5646 s for `signoff/blatap.toml` and 662 s for `signoff/blatap_core.toml` alongside it. That is far
over the 30 minutes that CI should keep to, and under the 7200 s that a CI run may take. At b49d7fa it took
2687 s. Most of the time goes to the 64 linearity runs (29523 s of one core in all, up to 1258 s each), whose DC
sweeps fall back on gmin stepping at most codes since the even-tap index decoder came in (see the design failures
note); at b49d7fa they took 14387 s. One ff_cold low-power linearity run on the extracted core without mismatch
(`signoff sim signoff/blatap.toml linearity --corner ff_cold --at speed=0 --samples 0 -j 1`) took 18 min 44 s
both on the circuits of 5a81e66 and on those of 93ae2c4, run side by side, so the buffers' compensation changes
are not the cause of the longer runs; the cause was not traced. The other benches but the model took 8503 s of one core
together (disturbance 2659 s, sweep 1577 s, function 881 s, stability 743 s).

The isolation and output buffers have their own benches, `iso_block` and `obuf_block`. Their figures at the
four corners are in `doc/block_runs.md` (`make blocks`, schematic). The benches at the crossings of the
specification's ranges and at sf and fs are in `doc/crossings.md`. The zero-code spread over 30 samples is in
`doc/zero_code_spread.md`, and the spread of the speed-change excursion and the supply disturbance over 30
samples in `doc/sample_spread.md`.

## Layout

![blatap_core as drawn](doc/img/blatap_core.png)

`blatap_core` (the coarse string, both coarse trees and both isolation buffers) is drawn in Magic by
`layout/blatap_core.tcl`, which places the coarse cell (`layout/coarse.tcl`) on the left and the two isolation
buffers (`layout/iso.tcl`) on the right, buffer E mirrored above buffer O. Each coarse segment is two unit resistors
placed symmetrically about the middle of the array, so a linear gradient changes every segment by the same
amount, and the string lies between dummy units inside a VSS guard ring. Two banks of MIM capacitors, below the
odd tree and above the even tree, couple each tree's select lines into its output, so that the charge of a
two-tap step comes from the lines and not from the string. `make layout` writes
`build/layout/blatap_core.gds`, which is never committed. Its area is 24653 um2, as
`signoff run signoff/blatap_core.toml` reported it in the CI run at commit cfa80fe. Each isolation buffer's input
pair has a dummy finger at each end, tied to the pair's filtered well, and a VSS P+ ring surrounds that well. Every bench of `signoff/blatap.toml`
simulates the core from its extraction (capacitance only), and `signoff/blatap_core.toml` signs the core off
alone with DRC, LVS and the `core_taps` row. `scripts/kit_rules.py` measures the kit's latch-up tie distance
(LU.b) and the space beside wide metal on the same GDS. The picture is made by `scripts/plot_layout.py`
(`make doc/img/blatap_core.png`).

## Real-number model

`model/blatap.sv` is a real-number SystemVerilog model of the DAC for Icarus Verilog 13. The `model` bench fits
its taps, fine-string fractions, output offset, slew rates and bandwidths at each corner from block simulations,
and compares it with the whole DAC on transistors. `make sweep` runs a full training sweep on it (`doc/sweep.md`:
the model alone settles at a 90 ns step period, which the transistors do not show, while the `sweep` rows hold
200 ns) and `make yield` runs 500 mismatch draws
(`doc/yield.md`: every draw meets the DNL, INL, monotonic and code-0 rows at ss_hot, and 98 % meet the INL
stretch row). Both are described in the datasheet. Both notes were written before the isolation buffers' mirror
changed (commit 1cad172) and were not made again since.

## Open items

Two of the isolation buffer's own design shares are missed, its 80 dB gain share (77.3 dB at ss_hot since its
mirror was shortened for phase margin) and its 0.35 us settling share, while the rows that they serve are met,
and its current share is exceeded while the current rows hold. One-code steps across an even shared tap leave the
band between the two levels by up to 1.21 LSB at ss_cold against the 1 LSB of the project's `sweep_peak` row, and
two of the eight mismatch samples miss the INL stretch row. Each stands in `signoff/pending`, which CI prints,
with its figures and the attempts note that records what was tried (`doc/attempts/`). The list also holds a fault
of the `iso_block` bench, whose ideal load resistor does not follow the resistor corner.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file; `blatap_core` and `blatap` are the upper netlists |
| `layout/` | the Magic Tcl scripts that draw `blatap_core` |
| `benches/` | plain ngspice decks, one per figure group, and `fixture.inc` for the whole DAC |
| `measure/` | DNL, INL, settling, loop gain and the core's tap INL from the decks' data files, run as post scripts |
| `model/` | the real-number model and its testbench, the model bench's fit and runs, the sweep and the yield |
| `scripts/` | generators of the regular netlists and stimuli, the EXTBlock step, the kit-rule script and the layout picture |
| `signoff/` | the sign-off configurations, the locked limits, the corners outside CI and the pending list |
| `tests/` | unit tests of `measure/`, `model/` and the kit-rule script, their cases, and the planted fault patches |
| `doc/` | datasheet, design review table, design failures, attempts, block runs, crossings, sample spreads, sweep and yield |

The trees, the decoder, the function deck and the settle stimulus are written by scripts in `scripts/`, and each
says so in its first lines. Every other netlist is written by hand.

Both amplifiers carry an inverting-input port FB beside the ports of the plan. `blatap_core` and `blatap` tie FB
to OUT, and the stability bench opens each loop at that wire with its real loads in place. It injects a series
voltage and then a shunt current at the break, forms the loop gain from both (Middlebrook's double injection,
`measure/stability.py`), and reads the phase margin at every crossing of 0 dB, keeping the worst. Each isolation
buffer is opened behind a reference terminal (codes 0 and 255) and behind a mid-scale tap (E at 127, O at 143),
and the output buffer at codes 0, 248 and 255, in both speeds.

## Tools

- ngspice 45, with the PDK's OSDI models under `$PDK_ROOT/ihp-sg13g2`
- Magic 8.3 with the PDK's set-up, for the drawn core
- KLayout's Python module (`klayout.db`), for the kit-rule script and the layout picture
- `signoff`, the project's sign-off tool. It is needed for every bench. Its last line decides, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- Icarus Verilog 13 (`iverilog`, `vvp`), for the model. Debian's Icarus 12 cannot run its testbench.
- Python 3 with NumPy, GNU make and patch
- matplotlib, only for the datasheet's plots (`make datasheet`), installed with `python3 -m pip install matplotlib`

## Use

| command | what it does |
|---|---|
| `make` | draws the core, simulates the whole DAC at tt (every bench with a row, the model, linearity with two mismatch samples) and prints every row; 458 s on 8 cores from a fresh clone of de2c3ed with an empty HOME, and 1290 s with `JOBS=3` beside other runs from a fresh clone of 2307d4e |
| `make test` | checks the generated files, runs the unit tests, draws the core, measures the kit's rules on it, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws `blatap_core` and writes `build/layout/blatap_core.gds` |
| `make kit_rules` | measures LU.b and the wide-metal spacing on the drawn core |
| `make blocks` | runs the buffer benches at the four corners and rewrites `doc/block_runs.md` |
| `make crossings` | runs the benches at the crossings of the specification's ranges and at sf and fs, outside CI, and rewrites `doc/crossing_runs.md` |
| `make model_runs` | runs the model bench at the four corners |
| `make sweep` | runs a full training sweep on the model at tt and ss_hot and rewrites `doc/sweep.md` |
| `make sweep_transistors` | runs every one-code step up and down on transistors at tt and ss_hot, at the rows' period, and writes `doc/sweep_transistors.md` (170 runs of about 20 s) |
| `make sweep_skew` | runs the `sweep` bench with the code pins skewed by up to 2 ns at the four corners and writes `doc/sweep_skew.md` (112 runs of about 20 s) |
| `make yield` | runs 30 mismatch samples of the block simulations and eight of the whole DAC at ss_hot, then 500 model draws, and rewrites `doc/yield.md` |
| `make datasheet` | simulates the supply rejection and speed-step curves at tt and draws the datasheet's plots from the runs of `make test`, `make yield` and that run |

CI runs `.ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.

A training sweep should start at least 5 us after FAST rises and step one code every 200 ns. The bias currents
ramp through a filter after every speed change, so that the held output stays within 1 LSB, and a full-scale
step taken sooner settles more slowly. The `fast_wait` row holds the 5 us wait and the `sweep` rows the 200 ns
period at the four corners (training sweep on transistors note).
