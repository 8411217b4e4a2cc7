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

Commit: 08e8193 (schematic of the output buffer and bias block, extracted core)
