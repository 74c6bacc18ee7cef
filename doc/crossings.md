# Crossings

The three sign-off corners do not cover every combination that the supply, temperature and passive ranges
allow. We run each of the five benches once at each remaining crossing with `make crossings`
(`sweeps/crossings.py`), which trims at 27 °C and 3.3 V at the crossing's process and passives and then
measures at its own temperature and supply. The startup bench runs with a 1 µs supply ramp there. The first
three crossings are also corners of the sign-off configuration, so CI holds them to every row.

The tables below come from one nominal run per crossing and bench, at commit 2d77e6d, with rutlev_input
extracted from its layout and the other blocks as schematic with wire loads. They were read from the output of
`python3 sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function`.

## Openloop

| Process | Passives | Temp (°C) | VDD (V) | Code | gm ratio | UGB min (MHz) | PM min (°) | Gain min (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 13 | 1.237 | 24.9 | 69.7 | 110.3 |
| ff | high | 27 | 3.3 | 3 | 1.154 | 15.3 | 76.6 | 115.3 |
| ff | typical | 70 | 3.27 | 4 | 1.145 | 17.2 | 72.0 | 106.8 |
| ss | typical | 70 | 3.3 | 10 | 1.170 | 20.8 | 74.3 | 104.0 |
| ff | typical | 0 | 3.27 | 4 | 1.139 | 18.3 | 72.5 | 116.6 |
| sf | typical | 0 | 3.3 | 5 | 1.137 | 17.5 | 72.8 | 115.8 |
| sf | typical | 70 | 3.3 | 5 | 1.149 | 16.9 | 72.5 | 102.5 |
| fs | typical | 0 | 3.3 | 6 | 1.327 | 19.0 | 75.4 | 116.9 |
| fs | typical | 70 | 3.3 | 6 | 1.261 | 18.0 | 74.6 | 107.5 |
| tt | high | 27 | 3.3 | 5 | 1.132 | 16.6 | 78.1 | 115.4 |
| tt | low | 27 | 3.3 | 8 | 1.140 | 23.6 | 68.6 | 111.1 |

## Settle, idd, startup and function

| Process | Passives | Temp (°C) | VDD (V) | Settling (ns) | Supply current (µA) | Start-up, 1 µs ramp (µs) | Tracking error (mV) |
|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 68.0 | 425.5 | 2.65 | 0.073 |
| ff | high | 27 | 3.3 | 113.7 | 228.4 | 3.42 | 0.035 |
| ff | typical | 70 | 3.27 | 99.3 | 299.6 | 2.90 | 0.074 |
| ss | typical | 70 | 3.3 | 80.9 | 396.2 | 3.09 | 0.097 |
| ff | typical | 0 | 3.27 | 100.7 | 245.7 | 2.95 | 0.032 |
| sf | typical | 0 | 3.3 | 96.2 | 258.7 | 3.27 | 0.037 |
| sf | typical | 70 | 3.3 | 93.3 | 320.1 | 3.19 | 0.104 |
| fs | typical | 0 | 3.3 | 93.5 | 313.4 | 2.83 | 0.036 |
| fs | typical | 70 | 3.3 | 94.6 | 374.8 | 2.80 | 0.075 |
| tt | high | 27 | 3.3 | 103.3 | 263.9 | 3.53 | 0.038 |
| tt | low | 27 | 3.3 | 78.0 | 373.2 | 2.54 | 0.063 |

Every crossing meets every row that its bench prints: the held gm ratio of 2.0, 8 MHz, 55°, 65 dB, 300 ns,
500 µA, 10 µs and 3 mV. The chosen codes run from 3 to 13, at least two codes from either end of the range.
The lowest bandwidth and the slowest settling come with ff and high passives, where the beta multiplier's
current falls with its resistor and Cc is at its largest. The supply current is highest at ss with low
passives, for the same reason turned round. The largest held gm ratio, 1.327, is at fs and 0 °C.

The same five benches ran at every crossing twice before: at commit 83de920 on the schematic with wire loads,
and at commit e403169 with the first drawing of the input stage, before its summing stage was degenerated and
its tails reworked. Every figure met its row both times, with a held gm ratio of at most 1.653 and 1.323,
settling within 126 ns and 104 ns, at most 358 µA and 340 µA, start-up within 1.49 µs and 3.15 µs and tracking
within 0.58 mV and 0.65 mV. The chosen codes then ran from 2 to 11.

## Held gm ratio under mismatch

A part is trimmed once, at 27 °C and 3.3 V, and then keeps its code over supply and temperature, so its own
mismatch adds to the drift of the crossover. `make mismatch-held` (`sweeps/mismatch_held.py`) runs the
openloop bench on 50 fixed-seed mismatch samples at the two crossings that strain the held code most, ff at
70 °C and 3.27 V and slow_cold (ss, 0 °C, 3.27 V, high passives). Each sample trims its own instance and is then
measured at the corner. The script reads every sample's log and fails on a missing or garbled one. The drift
is that of N_zero − P_full for the nominal stage with its nominal code, from a DC gm sweep between 27 °C and
the corner's temperature at 3.3 V.

The table is from `make mismatch-held` at commit e2c4493, with rutlev_input extracted from its layout and the
other blocks as schematic with wire loads.

| Corner | Nominal code | Nominal held gm ratio | Worst sample (code) | Worst held gm ratio | Samples above 2.0 | N_zero − P_full drift (mV/K) |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | 4 | 1.145 | 25 (3) | 1.448 | 0 of 50 | +0.46 |
| slow_cold | 8 | 1.307 | 23 (6) | 1.451 | 0 of 50 | +0.03 |

Every sample keeps its held gm ratio within the specification's 2.0 at both crossings, and the nominal part
stays within 1.5 there. The worst sample at the hot crossing trims to code 3, one below the nominal code, and
the worst at slow_cold to code 6, two below. With the first drawing of the input stage, before its summing
stage was degenerated and its tails reworked (commit e403169), the worst samples were 1.928 at the hot
crossing and 1.680 at slow_cold, with drifts of +0.76 and −0.10 mV/K. Before the bias resistor became
n-diffusion, 24 samples at the hot crossing had given a worst of 2.06, with one above 2.0.
