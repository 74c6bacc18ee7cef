# Crossings

The three sign-off corners do not cover every combination that the supply, temperature and passive ranges
allow. We run each of the five benches once at each remaining crossing with `make crossings`
(`sweeps/crossings.py`), which trims at 27 °C and 3.3 V at the crossing's process and passives and then
measures at its own temperature and supply. The startup bench runs with a 1 µs supply ramp there. The first
three crossings are also corners of the sign-off configuration, so CI holds them to every row.

The tables below come from one nominal run per crossing and bench, at commit e403169, with rutlev_input
extracted from its layout and the other blocks as schematic with wire loads. They were read from the output of
`python3 sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function`.

## Openloop

| Process | Passives | Temp (°C) | VDD (V) | Code | gm ratio | UGB min (MHz) | PM min (°) | Gain min (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 11 | 1.298 | 24.3 | 77.5 | 93.4 |
| ff | high | 27 | 3.3 | 2 | 1.309 | 13.4 | 84.1 | 101.6 |
| ff | typical | 70 | 3.27 | 3 | 1.313 | 15.7 | 79.8 | 94.4 |
| ss | typical | 70 | 3.3 | 8 | 1.323 | 18.3 | 82.3 | 91.9 |
| ff | typical | 0 | 3.27 | 3 | 1.302 | 18.1 | 80.3 | 102.0 |
| sf | typical | 0 | 3.3 | 4 | 1.308 | 18.9 | 80.7 | 101.1 |
| sf | typical | 70 | 3.3 | 4 | 1.268 | 17.0 | 80.3 | 93.0 |
| fs | typical | 0 | 3.3 | 6 | 1.239 | 21.5 | 82.1 | 105.4 |
| fs | typical | 70 | 3.3 | 6 | 1.258 | 19.2 | 81.5 | 97.8 |
| tt | high | 27 | 3.3 | 4 | 1.284 | 16.4 | 85.3 | 103.0 |
| tt | low | 27 | 3.3 | 6 | 1.294 | 22.9 | 76.1 | 97.1 |

## Settle, idd, startup and function

| Process | Passives | Temp (°C) | VDD (V) | Settling (ns) | Supply current (µA) | Start-up, 1 µs ramp (µs) | Tracking error (mV) |
|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 49.7 | 340.1 | 2.54 | 0.390 |
| ff | high | 27 | 3.3 | 104.2 | 177.8 | 3.04 | 0.229 |
| ff | typical | 70 | 3.27 | 81.2 | 232.2 | 2.68 | 0.539 |
| ss | typical | 70 | 3.3 | 65.0 | 315.5 | 2.88 | 0.427 |
| ff | typical | 0 | 3.27 | 80.6 | 191.5 | 2.70 | 0.225 |
| sf | typical | 0 | 3.3 | 73.4 | 203.3 | 3.06 | 0.265 |
| sf | typical | 70 | 3.3 | 70.6 | 249.3 | 3.00 | 0.645 |
| fs | typical | 0 | 3.3 | 66.9 | 233.9 | 2.52 | 0.143 |
| fs | typical | 70 | 3.3 | 66.9 | 280.5 | 2.53 | 0.359 |
| tt | high | 27 | 3.3 | 86.1 | 201.9 | 3.15 | 0.195 |
| tt | low | 27 | 3.3 | 53.4 | 285.2 | 2.41 | 0.430 |

Every crossing meets every row that its bench prints: the held gm ratio of 2.0, 8 MHz, 55°, 65 dB, 300 ns,
500 µA, 10 µs and 3 mV. The chosen codes run from 2 to 11, so the trim keeps codes in hand on both sides. The
lowest bandwidth and the slowest settling come with ff and high passives, where the beta multiplier's
current falls with its resistor and Cc is at its largest. The supply current is highest at ss with low
passives, for the same reason turned round.

Before the changes of this record (Cc, the bias resistor and the bias bypass), the same five benches ran at
every crossing at commit 83de920, on the schematic with wire loads. Every figure met its row there too, with
a held gm ratio of at most 1.653 (ff, 70 °C, 3.27 V), settling within 126 ns, at most 358 µA, start-up
within 1.49 µs and tracking within 0.58 mV.

## Held gm ratio under mismatch

A part is trimmed once, at 27 °C and 3.3 V, and then keeps its code over supply and temperature, so its own
mismatch adds to the drift of the crossover. `make mismatch-held` (`sweeps/mismatch_held.py`) runs the
openloop bench on 50 fixed-seed mismatch samples at the two crossings that strain the held code most, ff at
70 °C and 3.27 V and slow_cold (ss, 0 °C, 3.27 V, high passives). Each sample trims its own instance and is then
measured at the corner. The script reads every sample's log and fails on a missing or garbled one. The drift
is that of N_zero − P_full for the nominal stage with its nominal code, from a DC gm sweep between 27 °C and
the corner's temperature at 3.3 V.

The table is from commit e403169, with rutlev_input extracted from its layout and the other blocks as
schematic with wire loads.

| Corner | Nominal code | Nominal held gm ratio | Worst sample (code) | Worst held gm ratio | Samples above 2.0 | N_zero − P_full drift (mV/K) |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | 3 | 1.313 | 12 (2) | 1.928 | 0 of 50 | +0.76 |
| slow_cold | 7 | 1.334 | 23 (4) | 1.680 | 0 of 50 | −0.10 |

Every sample keeps its held gm ratio within the specification's 2.0 at both crossings, and the nominal part
stays within 1.5 there. The worst sample at the hot crossing trims to code 2, one below the nominal code. Before the bias resistor
became n-diffusion, 24 samples at the hot crossing had given a worst of 2.06, with one above 2.0.
