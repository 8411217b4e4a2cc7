# Output buffer: random offset at code 0

Thirty mismatch samples at ss_hot gave VOUT - 0.3 V a sigma of 5.24 mV at code 0 in fast mode, with the extracted
core (6.1 mV in the review, before the core was drawn). Buffer E adds only 0.54 mV, so nearly all of it is the
output buffer's 10 um2 input pair and 15 um2 mirror. The plan asks for 3 mV sigma or less for buffer E and the
output buffer together. We enlarged both devices at their first-cut W/L and rebalanced the compensation. The
spread is now 1.97 mV sigma.

Offsets were taken with the `zero_code` bench, margins and slew with `obuf_block`:

    signoff sim signoff/blatap.toml zero_code --corner ss_hot --samples 30 --out build/h_obuf/zero -j 1
    signoff sim signoff/blatap.toml obuf_block --corner tt,ss_cold,ss_hot,ff_cold --out build/h_obuf/fin_obuf_block -j 1

The compensation scan ran the same block bench on scratch copies at tt, ss_hot and ff_cold. All figures are from
the schematic of the output buffer (in `zero_code` with the extracted core).

## Sizing

The kit's mismatch model gives a threshold sigma of 7 mV um / sqrt(W L) for sg13_hv_nmos and 4.5 mV um for
sg13_hv_pmos. In the first cut that is 1.42 mV for each pair device and 1.81 mV for each mirror device. The mirror
enters the input through gm3 / gm1, and the 5.24 mV measured puts that ratio near 1.9, because the pair runs in
strong inversion to keep CC1 small. The mirror therefore carries most of the offset. Both devices were scaled
6.25 times in area at the same W/L, which keeps gm, the pair's headroom and the mirror ratio to XM6.

| device | first cut | now | per-device sigma |
|---|---|---|---|
| XM1, XM2 (pair) | 5u/2u | 12.5u/5u, 2 fingers | 1.42 to 0.57 mV |
| XM3, XM4 (mirror) | 7.5u/2u, 3 fingers | 18.75u/5u, 3 fingers | 1.81 to 0.72 mV |

This predicts 2.1 mV at the output with buffer E included, against 1.97 mV measured.

## Iterations

| run | change | pm_fast_deg, tt / ss_hot / ff_cold | ugf_fast_mhz, tt | slew_rise_v_us, tt | kept |
|---|---|---|---|---|---|
| 0 | first cut | 71.25 / 74.10 / 66.67 | 3.20 | 4.38 | |
| 1 | pair and mirror enlarged | 57.86 / 62.85 / 50.66 | 3.04 | 4.22 | yes |
| 2 | RZ1 from 14 to 22 kOhm | 63.07 / 68.24 / 55.38 | 3.17 | 4.23 | no |
| 3 | RZ1 30 kOhm | 67.43 / 73.05 / 58.99 | 3.38 | 4.23 | no |
| 4 | RZ1 39 kOhm | 70.45 / 77.31 / 60.62 | 3.78 | 4.23 | no |
| 5 | RZ1 34 kOhm, CC1 from 0.86 to 1.0 pF | 76.89 / 82.00 / 68.70 | 3.14 | 4.19 | yes |
| 6 | 1 pF from IB to VDD (next section) | 77.05 / 82.13 / 68.88 | 3.14 | 4.20 | yes |

The mirror's gate capacitance grew with its area and brought its pole down toward the crossover. A larger nulling
resistor moves the zero down to win that phase back, and the slightly larger CC1 keeps the crossover where it
was. The precharge path of the speed-change repair loads OUT through 500 kOhm during steps, which costs about
0.15 V/us of rising slew in all runs from run 1 on.

## Supply disturbance

The `disturb` row fell to 0.947 LSB at ss_cold with the enlarged input stage (0.740 LSB in the first cut). A
scratch run with the first-cut pair and mirror and every other change in place gave 0.713 LSB, and one with the
first-cut bias block gave 0.979 LSB, so the larger input stage carries the square wave to VOUT. A 1 pF MIM
capacitor from the PMOS gate line IB to VDD (XCIB) brought it back to 0.791 LSB at ss_cold. All three scratch
runs were single `disturb` runs at ss_cold.

## Block figures, first cut and now

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain_min_db | 73.56, 80.94 | 74.27, 81.82 | 71.90, 79.26 | 73.90, 81.38 |
| pm_fast_deg | 71.25, 77.05 | 75.92, 82.52 | 74.10, 82.13 | 66.67, 68.88 |
| pm_lp_deg | 78.98, 76.51 | 81.38, 79.18 | 79.77, 77.84 | 77.57, 74.23 |
| ugf_fast_mhz | 3.195, 3.136 | 3.399, 3.755 | 2.455, 2.358 | 4.087, 4.053 |
| bw_fast_mhz | 4.488, 4.061 | 4.394, 3.987 | 3.283, 2.606 | 6.116, 7.637 |
| slew_rise_v_us | 4.383, 4.197 | 4.346, 4.182 | 4.330, 4.160 | 4.417, 4.209 |
| slew_fall_v_us | 6.606, 4.883 | 6.064, 4.586 | 5.849, 4.425 | 7.408, 5.367 |
| settle_fast_us | 0.479, 0.593 | 0.483, 0.578 | 0.526, 0.605 | 0.495, 0.544 |
| settle_lp_us | 3.376, 3.494 | 3.575, 3.733 | 4.060, 4.223 | 2.817, 2.885 |
| psrr_1m_db | 57.81, 57.92 | 59.28, 59.33 | 54.66, 55.29 | 60.56, 60.33 |
| i_fast_ua | 40.13, 42.14 | 40.05, 42.06 | 40.08, 42.09 | 40.18, 42.19 |
| i_lp_ua | 8.04, 8.44 | 8.02, 8.43 | 8.03, 8.43 | 8.05, 8.46 |

The extra 2 uA in fast mode is the replica diode of the precharge. The gain rose by about 7 dB with the longer
mirror. The closed-loop bandwidth at ss_hot fell to 2.6 MHz, and settling still takes about 0.6 us.

Commit: 08e8193 (schematic of the output buffer and bias block, extracted core). The function, supply, linearity and zero_code runs were made before the 1 pF capacitor on IB of that commit was added.
