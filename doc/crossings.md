# Crossings of the specification's ranges

The five sign-off corners pair each process corner with one supply and temperature. The specification's ranges (1.62 to 1.98 V, 0 to 70 C, and the passives' own spread) also allow the crossings below, which CI does not run. `make crossings` runs the pulse and idle benches of the macro and the own bench of every drawn leaf at each of them, at code 1:

```
signoff sim crossings/crossings.toml pulse idle former drive_p drive_n output_current --samples 0 --out build/crossings
```

The macro is simulated from its extracted layout, drawn whole, and each leaf's own bench from that leaf's extracted layout (Magic, capacitance only), with the kit buffers extracted from the kit's layout, exactly as in `signoff run signoff/ustpulse.toml`. Every figure below comes from that run of this revision. The table holds every figure that a row of the run judges, with the pair charge beside them.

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
| width_pos (ps) | 150 to 600 | 214.7 | 176.1 | 186.9 | 200.8 | 178.0 |
| width_neg (ps) | 150 to 600 | 228.1 | 195.5 | 197.3 | 201.7 | 203.8 |
| peak_pos (mV) | at least 75 | 104.4 | 123.0 | 220.8 | 93.6 | 217.7 |
| peak_neg (mV) | at least 75 | 99.8 | 120.4 | 216.4 | 95.3 | 204.0 |
| fit_pos | at least 0.85 | 0.985 | 0.982 | 0.983 | 0.983 | 0.985 |
| fit_neg | at least 0.85 | 0.990 | 0.987 | 0.987 | 0.990 | 0.987 |
| peak_balance (%) | at most 20 | 4.6 | 2.2 | 2.0 | 1.9 | 6.7 |
| settled_offset (mV) | at most 75 | 21.3 | 5.2 | 6.3 | 3.9 | 30.2 |
| pair charge (pC) |  | +0.027 | -0.007 | -0.007 | +0.005 | -0.033 |
| tail charge, positive (pC) | at most 0.02 | 0.0078 | 0.0008 | 0.0012 | 0.0101 | 0.0011 |
| tail charge, negative (pC) | at most 0.02 | 0.0058 | 0.0008 | 0.0013 | 0.0063 | 0.0014 |
| idle_current (nA) | at most 500 | 252.3 | 257.2 | 259.3 | 250.3 | 278.1 |
| PLS_P width, former bench (ps) | 180 to 450 | 421.1 | 323.3 | 286.0 | 412.6 | 284.9 |
| PLS_NB width, former bench (ps) | 180 to 450 | 440.6 | 337.4 | 295.7 | 445.7 | 290.1 |
| peak current, tx_shaper_p bench (mA) | at least 1.7 | 2.27 | 2.67 | 4.62 | 2.05 | 4.64 |
| peak current, tx_shaper_n bench (mA) | at least 1.7 | 2.21 | 2.64 | 4.71 | 2.13 | 4.43 |
| peak current, positive, tx_output bench (mA) | at least 1.7 | 2.24 | 2.63 | 4.63 | 2.01 | 4.63 |
| peak current, negative, tx_output bench (mA) | at least 1.7 | 2.19 | 2.62 | 4.69 | 2.10 | 4.41 |

Every row is met at every crossing. The least margins are PLS_NB in the former's own bench at ss_rc_low (445.7 ps against 450 ps, which also misses the 427.5 ps that would leave 5% to spare, see doc/notes/former-width-margin.md) and the positive peak at ss_rc_low (93.6 mV). The settled offset is 30.2 mV at worst (ff_rc_high), through the 7.2 Mohm divider.

## Earlier runs

The first run of the crossings, with the negative shaper's resistor 5.2 um wide, missed the settled offset at ff_rc_high: 79.3 mV against 75 mV. The run of the revision before the release ran only the pulse and idle benches, so the former's own row was not seen at the crossings, although the design review's run of that revision found PLS_NB at 455.1 ps at ss_hot_low, a miss of the 450 ps row. The present former gives 440.6 ps there. The run before the macro was drawn whole (leaves extracted under a schematic top level, 8.2 Mohm divider) met every row too, with 35.2 mV of settled offset at ff_rc_high.
