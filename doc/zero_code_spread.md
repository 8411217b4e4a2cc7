# Zero-code spread

The output at code 0 must lie within 20 mV of 0.3 V in every mismatch sample. The plan allows 3 mV sigma for
the random offsets of buffer E and the output buffer together, and 2 mV for their systematic parts. We ran the
`zero_code` bench, the whole DAC at code 0 in fast mode, over 30 fixed-seed mismatch samples at ss_hot:

    signoff sim signoff/blatap.toml zero_code --corner ss_hot --samples 30 --out build/h_obuf/zero -j 1

The figures come from the schematic of the output buffer, the bias block, the decoder and the fine string and
tree, with the extracted core (string, coarse trees and both isolation buffers). The run was made before the
1 pF capacitor XCIB was added to the output buffer, which does not change an operating point.

| figure | first cut | enlarged input stage |
|---|---|---|
| mean of VOUT - 0.3 V | -1.04 mV | -0.22 mV |
| sigma | 5.24 mV | 1.97 mV |
| worst sample | +11.88 mV (sample 10) | +4.10 mV (sample 28) |
| range | -10.56 to +11.88 mV | -3.53 to +4.10 mV |
| limit over sigma | 3.8 | 10.2 |

The first-cut run used the same command with the output folder `build/h_obuf/base_zero`. The mean lies within
its own uncertainty of zero (0.36 mV for 30 samples). Without mismatch (`--samples 0`) the systematic part at
code 0 is -0.04 mV at tt, -0.03 mV at ss_cold, -0.13 mV at ss_hot and +0.005 mV at ff_cold, well under the
2 mV allowed.

These figures were made on the circuits of commit 08e8193 without its 1 pF capacitor on the output buffer's IB
line, which was added after this run. Commit 66f15fc then added a pull-up on N1 that is off while enabled. Neither
device moves an operating point, but each takes its own mismatch draws, so every later device draws anew and the
samples are a new set. We ran the same command at commit 575bcdf with the output folder `build/lead_zero30`:

| figure | commit 08e8193 without the IB capacitor | commit 575bcdf |
|---|---|---|
| mean of VOUT - 0.3 V | -0.22 mV | +0.07 mV |
| sigma | 1.97 mV | 2.64 mV |
| worst sample | +4.10 mV (sample 28) | -6.42 mV (sample 7) |
| limit over sigma | 10.2 | 7.6 |

The two sigmas differ by more than the 13 % that 30 samples allow for each, so one of the sets is not typical.
Both meet the plan's 3 mV for buffer E and the output buffer together, and the limit lies beyond six sigma in
both. The CI run of commit 66f15fc, with the second set's seeds, gave its worst code-0 figure of 6.42 mV from
the same sample 7.
