# Crossings

The four corners of CI pair slow transistors with weak passives at low supply and fast transistors with strong
passives at high supply. The specification's ranges allow other pairings, so we ran each block's shortest bench
once at the crossings below, and every bench of the whole DAC at the skewed process corners sf and fs. The
figures are in the crossing runs note, from `make crossings` at commit 2307d4e. No mismatch was applied,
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
- Every other bench of the whole DAC at sf and fs, and `linearity` there with two samples.
- `stability` at ss_cold_high in both speeds, which `make crossings` does not run, with
  `signoff sim signoff/outside_ci/crossings.toml stability --corner ss_cold_high --samples 0 --at speed=1,0` at
  commit 1cad172 (same circuits as 2307d4e).
- `disabled` at sf, fs, ff_hot_low and ss_cold_high with `signoff sim signoff/outside_ci/crossings.toml disabled
  --corner sf,fs,ff_hot_low,ss_cold_high --samples 0` at commit f2be8e7.

`make crossings` at 2307d4e stopped at the `disabled` bench: trapezoidal integration ended with "Timestep too
small" on the decoder's K0B line during the supply ramp at sf and fs. The bench now runs with Gear and 10 ns
steps (commit f2be8e7), and its sf and fs runs above stand in the crossing runs note in place of the failed ones.
The two linearity runs that `make crossings` had not reached were made with its own command. Every other run went
through with no failed measure.

## Results

- Every row of the specification and every row of our own that these benches print holds at every crossing. The
  worst function error is 0.94 mV at sf, the worst speed-change excursion 0.60 LSB at fs, and the worst INL
  0.331 LSB at sf. With EN held low through the supply ramp, VDD draws 1.50 to 3.30 uA and VOUT stays under
  4.7 mV.
- The isolation buffers keep at least 74.3 degrees of phase margin at sf and fs (low-power, sf) and 86.0 degrees
  in fast mode. At ss_cold_high they read 78.6 degrees in low-power mode and 96.5 degrees in fast mode, where
  each fast loop crosses 0 dB once, at 4.7 to 6.3 MHz. The gain margin there is 3.7 dB at least (buffer E at
  code 0), read from the loop gain that the run writes with a one-off script that the project does not keep.
- The isolation buffer's own gain share of 80 dB is missed at ff_hot_low (75.98 dB), ss_bcs (77.29 dB) and sf
  (77.08 dB), at a 0.3 to 1.5 V input in low-power mode while sourcing, since the mirror was shortened. The INL
  row still holds, and the case stays in the pending list.
- After FAST falls at sf the held output moves 0.52 to 0.55 LSB, just past the 0.5 LSB band, and recovers in
  9.4 to 9.9 us (limit 20 us). On the circuits of commit 5a81e66, with the 4/20 um mirror, the same bench gave
  0.42 to 0.44 LSB and never left the band (`signoff sim signoff/outside_ci/crossings.toml speed_step --corner sf
  --samples 0`).
- The sweep rows hold at sf and fs: 0.414 LSB at the end of a period and 0.995 LSB of excursion, both at fs in
  the 96 to 95 window.
- The output buffer's gain falls to 79.1 dB at ff_hot_low and sf, against 79.3 dB at ss_hot in the block runs,
  and its fast phase margin to 69.3 degrees at ff_hot_low.
- The core's tap INL is 0.004 LSB or less at every crossing without mismatch. At commit a02b2c8 it read
  0.248 LSB at ff_wcs in fast mode, where buffer E crept toward T16 after its input-pair well was kicked above
  VDD; that case was not looked at again.
