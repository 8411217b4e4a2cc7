# Spread of the figures nearest their limits

CI takes mismatch samples only for the static rows, eight at each corner and speed. Eight passing samples do not
show a yield, so we ran 30 fixed-seed samples of the rows without samples whose figures lie nearest their
limits: the peak excursion at a speed change (`speed_peak`, 0.573 of 1 LSB in CI) at ff_cold, its worst corner,
and the supply disturbance (`disturb`, 0.788 of 1 LSB, a stretch row) at ss_cold, its worst corner. The static
rows have their own spreads, INL in the yield note (500 model draws) and code 0 in the zero-code spread note.

    signoff sim signoff/blatap.toml speed_step --corner ff_cold --samples 30 --out build/lead_spread_speed -j 8
    signoff sim signoff/blatap.toml disturb --corner ss_cold --samples 30 --out build/lead_spread_disturb -j 8
    python3 scripts/sample_spread.py build/lead_spread_speed speed_step peak_lsb to_fast_us to_lp_us
    python3 scripts/sample_spread.py build/lead_spread_disturb disturb peak_lsb

Both runs were made at commit 003688f on the extracted core with the other blocks from their schematics. The
tables are the script's output.

| figure | where | samples | mean | sigma | largest | its sample |
|---|---|---|---|---|---|---|
| peak_lsb | ff_cold | 30 | 0.589 | 0.0656 | 0.7163 | 27 |
| to_fast_us | ff_cold | 30 | 0.07684 | 0.07351 | 0.1634 | 2 |
| to_lp_us | ff_cold | 30 | 0.02585 | 0.01622 | 0.04235 | 27 |

| figure | where | samples | mean | sigma | largest | its sample |
|---|---|---|---|---|---|---|
| peak_lsb | ss_cold | 30 | 0.7906 | 0.0122 | 0.8164 | 20 |

- The speed-change excursion lies 6.3 sigma below its 1 LSB limit, and the largest of 30 samples is 0.72 LSB.
  The largest excursions come at code 0 after FAST falls (0.35 to 0.72 LSB, sigma 0.093 LSB, from the same run's
  summary line), where the spread is also widest.
- The recoveries stay far inside their limits of 2 us and 20 us in every sample.
- The supply disturbance barely moves with mismatch (sigma 0.012 LSB), so the stretch row's 1 LSB lies 17 sigma
  above the mean.
