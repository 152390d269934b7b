# Crossings of the specification's ranges

The five sign-off corners pair each process corner with one supply and temperature. The specification's ranges (1.62 to 1.98 V, 0 to 70 C, and the passives' own spread) also allow the crossings below, which CI does not run. `make crossings` runs the pulse and idle benches of the macro and the own bench of every drawn leaf at each of them, at code 1:

```
signoff sim crossings/crossings.toml pulse idle former drive_p drive_n output_current --samples 0 --out build/crossings
```

The four drawn leaves are simulated from their extracted layouts (Magic, capacitance only), and tx_midrail and the kit buffers from their schematics, exactly as in `signoff run signoff/ustpulse.toml`. Every figure below comes from that run of this revision. The table holds every figure that a row of the run judges, with the pair charge beside them.

| Crossing | Process | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 70 | typical |
| ff_hot_low | ff | 1.62 | 70 | typical |
| ff_cold_high | ff | 1.98 | 0 | typical |
| ss_rc_low | ss | 1.62 | 0 | low res, low cap |
| ff_rc_high | ff | 1.98 | 70 | high res, high cap |

## Figures

| Row | Limit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| width_pos (ps) | 150 to 600 | 214.2 | 174.4 | 186.7 | 198.6 | 178.1 |
| width_neg (ps) | 150 to 600 | 222.8 | 191.1 | 198.1 | 194.7 | 202.1 |
| peak_pos (mV) | at least 75 | 104.2 | 123.4 | 220.6 | 94.1 | 217.3 |
| peak_neg (mV) | at least 75 | 99.5 | 120.2 | 217.4 | 95.3 | 204.2 |
| fit_pos | at least 0.85 | 0.986 | 0.982 | 0.983 | 0.983 | 0.986 |
| fit_neg | at least 0.85 | 0.990 | 0.987 | 0.988 | 0.989 | 0.987 |
| peak_balance (%) | at most 20 | 4.7 | 2.7 | 1.4 | 1.2 | 6.4 |
| settled_offset (mV) | at most 75 | 30.5 | 0.2 | 23.7 | 11.1 | 35.2 |
| pair charge (pC) |  | +0.033 | 0.000 | -0.022 | +0.012 | -0.034 |
| tail charge, positive (pC) | at most 0.02 | 0.0076 | 0.0007 | 0.0016 | 0.0104 | 0.0015 |
| tail charge, negative (pC) | at most 0.02 | 0.0044 | 0.0011 | 0.0017 | 0.0051 | 0.0018 |
| idle_current (nA) | at most 500 | 221.2 | 226.1 | 227.3 | 219.4 | 244.8 |
| PLS_P width, former bench (ps) | 180 to 450 | 420.9 | 322.9 | 286.0 | 412.6 | 284.7 |
| PLS_NB width, former bench (ps) | 180 to 450 | 440.9 | 337.4 | 295.7 | 445.4 | 290.6 |
| peak current, tx_shaper_p bench (mA) | at least 1.7 | 2.27 | 2.67 | 4.64 | 2.05 | 4.64 |
| peak current, tx_shaper_n bench (mA) | at least 1.7 | 2.22 | 2.65 | 4.75 | 2.13 | 4.47 |
| peak current, positive, tx_output bench (mA) | at least 1.7 | 2.24 | 2.63 | 4.64 | 2.02 | 4.63 |
| peak current, negative, tx_output bench (mA) | at least 1.7 | 2.20 | 2.63 | 4.74 | 2.10 | 4.45 |

Every row is met at every crossing. The least margins are PLS_NB in the former's own bench at ss_rc_low (445.4 ps against 450 ps, which also misses the 427.5 ps that would leave 5% to spare, see doc/notes/former-width-margin.md), the positive peak at ss_rc_low (94.1 mV) and the settled offset at ff_rc_high (35.2 mV).

## Earlier runs

The first run of the crossings, with the negative shaper's resistor 5.2 um wide, missed the settled offset at ff_rc_high: 79.3 mV against 75 mV. The run of the revision before the release ran only the pulse and idle benches, so the former's own row was not seen at the crossings, although the design review's run of that revision found PLS_NB at 455.1 ps at ss_hot_low, a miss of the 450 ps row. The present former gives 440.9 ps there.
