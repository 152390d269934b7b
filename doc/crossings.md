# Crossings of the specification's ranges

The five sign-off corners pair each process corner with one supply and temperature. The specification's ranges (1.62 to 1.98 V, 0 to 70 C, and the passives' own spread) also allow the crossings below, which CI does not run. `make crossings` runs the pulse and idle benches at each of them:

```
signoff sim crossings/crossings.toml pulse idle --samples 0 --out build/crossings
```

The four drawn leaves are simulated from their extracted layouts (Magic, capacitance only), and tx_midrail and the kit buffers from their schematics, exactly as in `signoff run signoff/ustpulse.toml`. Every figure below comes from that run of this revision.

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
| width_pos (ps) | 150 to 600 | 235.0 | 185.7 | 201.4 | 210.8 | 196.4 |
| width_neg (ps) | 150 to 600 | 246.5 | 204.0 | 213.1 | 208.0 | 221.1 |
| peak_pos (mV) | at least 75 | 106.7 | 127.1 | 224.6 | 96.0 | 221.3 |
| peak_neg (mV) | at least 75 | 107.5 | 128.9 | 227.5 | 102.3 | 215.6 |
| fit_pos | at least 0.85 | 0.987 | 0.984 | 0.983 | 0.984 | 0.987 |
| fit_neg | at least 0.85 | 0.990 | 0.989 | 0.986 | 0.990 | 0.987 |
| peak_balance (%) | at most 20 | 0.7 | 1.4 | 1.3 | 6.5 | 2.7 |
| settled_offset (mV) | at most 75 | 40.2 | 30.9 | 13.8 | 17.9 | 31.0 |
| pair charge (pC) | | +0.044 | +0.034 | +0.013 | +0.019 | +0.030 |
| idle_current (nA) | at most 500 | 221.1 | 224.0 | 227.2 | 219.4 | 241.4 |

Every row is met at every crossing. The least margins are the positive peak at ss_rc_low (96.0 mV, slow transistors with low-resistance passives at 1.62 V and 0 C) and the settled offset at ss_hot_low (40.2 mV).

## Earlier miss

The first run of the crossings, with the negative shaper's resistor 5.2 um wide, missed the settled offset at ff_rc_high: 79.3 mV against 75 mV, from a pair charge of +0.076 pC and the divider's 2.09 Mohm at high-resistance passives. Every other figure was met. The resistor was then widened to 7.9 um to centre the pair charge under mismatch (doc/notes/pair-charge-mismatch.md), and the same command gives the figures above.
