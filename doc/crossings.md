# Crossings

The four corners of CI pair slow transistors with weak passives at low supply and fast transistors with strong
passives at high supply. The specification's ranges allow other pairings, so we ran each block's shortest bench
once at the crossings below, and every bench of the whole DAC at the skewed process corners sf and fs. The
figures are in the crossing runs note, which `make crossings` writes at commit a02b2c8. No mismatch was applied,
except in `linearity`, which runs two fixed-seed samples.

| corner | transistors | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 105 C | bcs |
| ss_cold_high | ss | 3.6 V | -40 C | wcs |
| ss_bcs | ss | 3.0 V | 105 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |
| sf | sf | 3.0 V | 105 C | typical |
| fs | fs | 3.6 V | -40 C | typical |

## What was run

- `core` on the drawn core at all six, in both speeds.
- `iso_block` and `obuf_block` (schematic) at all six.
- `function` on the whole DAC with the extracted core at all six.
- `settle`, `psrr`, `supply`, `stability`, `disturb`, `speed_step`, `events` and `linearity` at sf and fs.
- `disabled`, added after that run, at sf, fs, ff_hot_low and ss_cold_high with
  `signoff sim signoff/outside_ci/crossings.toml disabled --corner sf,fs,ff_hot_low,ss_cold_high --samples 0` on
  the circuits of commit ff944b1, with the bench as it landed in the next commit, 575bcdf. It is not in the crossing runs note, which `make crossings` now extends with it.

Every run went through, with no "Timestep too small" and no failed measure, so the decoder's floating-node fault
of the first cut is not seen at sf or fs any more.

## Results

- Every row of the specification and every row of our own that these benches print holds at every crossing. The
  worst function error is 0.75 mV at sf, the worst speed-change excursion 0.59 LSB at fs, and the worst INL
  0.243 LSB at fs. With EN held low through the supply ramp, VDD draws 0.51 to 1.11 uA and VOUT stays under
  4.3 mV.
- The isolation buffer's own gain share of 80 dB is missed at ff_hot_low (79.55 dB at a 0.3 to 1.5 V input in
  low-power mode while sourcing). The INL row still holds, and the case stays in the pending list.
- The output buffer's gain falls to 79.1 dB at ff_hot_low and sf, against 79.3 dB at ss_hot in the block runs, and its fast
  phase margin to 69.3 degrees at ff_hot_low.
- The core's tap INL is 0.248 LSB at ff_wcs in fast mode, against 0.004 LSB or less at the other crossings
  without mismatch. Buffer E still creeps toward T16 when it is sampled, 0.9 mV low and rising by about 0.3 mV
  per microsecond. Its input-pair well was kicked 15 mV above VDD by the 150 mV step to the top tap, and returns
  slowly through the well filter, whose rppd resistor is larger at wcs. The row's limit is
  1 LSB, so this is recorded, not mended. A waveform of the same case at commit 7bf62de (a copy of the
  bench deck with VE, AE and the well saved, 0.242 LSB) showed AE at 1.4998 V while VE read 1.4990 V at the
  sample.
