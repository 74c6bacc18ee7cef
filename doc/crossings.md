# Crossings

The three sign-off corners do not cover every combination that the supply, temperature and passive ranges
allow. We run the openloop bench once at each remaining crossing with `make crossings`
(`sweeps/crossings.py`), which trims at 27 °C and 3.3 V at the crossing's process and passives and then
measures at its own temperature and supply. The table is from the schematic, one nominal run per crossing,
read from the output of `python3 sweeps/crossings.py --bench openloop`. The first three crossings are also
corners of the sign-off configuration, so CI holds them to every row.

| Process | Passives | Temp (°C) | VDD (V) | Code | gm ratio | UGB min (MHz) | PM min (°) | Gain min (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 12 | 1.307 | 19.6 | 81.0 | 94.2 |
| ff | high | 27 | 3.3 | 2 | 1.319 | 9.96 | 85.6 | 101.7 |
| ff | typical | 70 | 3.27 | 3 | 1.653 | 10.1 | 84.0 | 95.6 |
| ss | typical | 70 | 3.3 | 8 | 1.384 | 13.9 | 84.5 | 92.3 |
| ff | typical | 0 | 3.27 | 3 | 1.293 | 13.5 | 82.9 | 102.3 |
| sf | typical | 0 | 3.3 | 4 | 1.349 | 13.7 | 82.8 | 100.8 |
| sf | typical | 70 | 3.3 | 4 | 1.434 | 11.8 | 83.8 | 93.6 |
| fs | typical | 0 | 3.3 | 6 | 1.228 | 17.1 | 83.3 | 105.1 |
| fs | typical | 70 | 3.3 | 6 | 1.386 | 14.1 | 84.5 | 98.4 |
| tt | high | 27 | 3.3 | 3 | 1.402 | 10.3 | 85.8 | 102.5 |
| tt | low | 27 | 3.3 | 7 | 1.319 | 18.6 | 80.7 | 98.4 |

Every crossing meets the held gm ratio of 2.0, the 8 MHz bandwidth, the 55° phase margin and the 65 dB gain.
The chosen codes run from 2 to 12, so the trim keeps codes in hand on both sides. The lowest bandwidths come
with high passives, where the beta multiplier's current falls with its resistor. The largest gm ratio is at
ff, 70 °C and 3.27 V, where the code trimmed at 27 °C is held through a 43 K rise.

The settle, idd, startup and function benches have not been run at these crossings yet. The three crossings
kept as corners run them in CI.
