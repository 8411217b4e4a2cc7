# One-code step excursion

The `sweep_peak` row holds the excursion of a one-code step outside the band between the old and new settled
levels to 1 LSB, in fast mode at the four corners, at the 200 ns period of the `sweep` rows. In the CI sign-off
run at commit b49d7fa, with the even-tap index decoder and its 21 fF compensation units on the extracted core, it
reads 1.22 LSB at ss_cold and 1.07 LSB at ff_cold in the window around 96 (a down-step across the even shared tap
T6), 0.93 LSB at tt and 0.82 LSB at ss_hot, and 1.12 LSB at ss_cold in the mid-scale window. Every miss is a
down-step across an even shared tap. The row stands in the pending list.

Every figure is from the whole DAC with the extracted core and the other blocks from their schematics, by

    signoff sim signoff/blatap.toml sweep --corner tt,ss_cold,ss_hot,ff_cold

at the commit named, or by the `carry` bench (`signoff sim signoff/blatap.toml carry --corner CORNER --at speed=1`),
which steps one code up and back across 15, 31, 127 and 239.

## Attempts

| # | change | worst excursion | why it did not meet the row |
|---|---|---|---|
| 1 | even-tap index e = floor(k/2) + k0 and a 9:1 even tree, so that a shared tap keeps its path (commit 340c793) | 2.97 LSB at tt, 127 to 128 and back (`carry`) | the other tree moves two taps, and its buffer's input pair draws that charge from the string beside the shared tap |
| 2 | capacitors from each tree output to its select lines, 15 fF a step of the tap index (commit 06ddc85 in the `sweep` rows at befe382) | 1.37 LSB on the schematic at 31 and 127 (four corners); 1.69 LSB in the `sweep` rows at ss_cold | a rising buffer input takes more charge than a falling one, so one unit leaves the down-step short |
| 3 | units of 18 fF | 1.09 LSB on the schematic at 31 and 127 | as above |
| 4 | units of 21 fF, drawn (commit 4702516, in the `sweep` rows at 7c14f6b) | 0.98 LSB on the schematic; 1.11 LSB at 128 to 127 and 1.22 LSB at 96 to 95 drawn, ss_cold | larger units overshoot the up-step, and the rest of the down-step lies outside the trees |

## What is left

At a down-step across a boundary the new fine tap F1 lies next to the buffer that does not hold the shared tap.
It first moves one LSB the wrong way and then follows that buffer over 150 mV at a sixteenth, while VE, which holds
the shared tap, is pushed up by up to 16 mV (128 to 127, ss_cold). No change of the trees removes the first part.
The second lies in the isolation buffers and the core, and a buffer whose output holds better against the fine
string's current step is the next thing to try. The 200 ns period was chosen for the end-of-period row, which
holds at 0.31 to 0.34 LSB, and the excursion hardly depends on the period.
