# Crossings

The three sign-off corners do not cover every combination that the supply, temperature and passive ranges
allow. We run each of the five benches once at each remaining crossing with `make crossings`
(`sweeps/crossings.py`), which trims at 27 °C and 3.3 V at the crossing's process and passives and then
measures at its own temperature and supply. The startup bench runs with a 1 µs supply ramp there. The first
three crossings are also corners of the sign-off configuration, so CI holds them to every row.

The tables below come from one nominal run per crossing and bench, at commit 3f207e5 (the circuits and layout
of a8237ca), with rutlev_input extracted from its layout and the other blocks as schematic with wire loads. They were read from the output of
`python3 sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function`.

## Openloop

| Process | Passives | Temp (°C) | VDD (V) | Code | gm ratio | UGB min (MHz) | PM min (°) | Gain min (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 12 | 1.192 | 24.5 | 65.6 | 110.2 |
| ff | high | 27 | 3.3 | 3 | 1.172 | 15.3 | 72.1 | 114.7 |
| ff | typical | 70 | 3.27 | 4 | 1.155 | 17.1 | 67.3 | 105.0 |
| ss | typical | 70 | 3.3 | 10 | 1.118 | 20.6 | 70.2 | 102.3 |
| ff | typical | 0 | 3.27 | 4 | 1.151 | 18.3 | 67.9 | 116.2 |
| sf | typical | 0 | 3.3 | 5 | 1.142 | 18.0 | 68.2 | 115.1 |
| sf | typical | 70 | 3.3 | 5 | 1.167 | 17.0 | 67.7 | 99.8 |
| fs | typical | 0 | 3.3 | 6 | 1.216 | 18.9 | 71.3 | 117.5 |
| fs | typical | 70 | 3.3 | 6 | 1.227 | 17.5 | 70.3 | 106.6 |
| tt | high | 27 | 3.3 | 5 | 1.151 | 16.2 | 73.9 | 115.0 |
| tt | low | 27 | 3.3 | 7 | 1.192 | 21.7 | 64.4 | 110.7 |

## Settle, idd, startup and function

| Process | Passives | Temp (°C) | VDD (V) | Settling (ns) | Supply current (µA) | Start-up, 1 µs ramp (µs) | Tracking error (mV) |
|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 70.1 | 364.6 | 2.68 | 0.081 |
| ff | high | 27 | 3.3 | 102.0 | 197.6 | 3.45 | 0.043 |
| ff | typical | 70 | 3.27 | 108.8 | 258.6 | 2.92 | 0.096 |
| ss | typical | 70 | 3.3 | 77.4 | 338.8 | 3.11 | 0.116 |
| ff | typical | 0 | 3.27 | 97.7 | 212.9 | 2.97 | 0.040 |
| sf | typical | 0 | 3.3 | 97.1 | 224.8 | 3.30 | 0.046 |
| sf | typical | 70 | 3.3 | 85.2 | 276.8 | 3.21 | 0.141 |
| fs | typical | 0 | 3.3 | 93.4 | 267.8 | 2.84 | 0.038 |
| fs | typical | 70 | 3.3 | 92.8 | 319.9 | 2.81 | 0.085 |
| tt | high | 27 | 3.3 | 98.1 | 226.9 | 3.55 | 0.044 |
| tt | low | 27 | 3.3 | 81.4 | 321.2 | 2.55 | 0.075 |

Every crossing meets every row that its bench prints: the held gm ratio of 2.0, 8 MHz, 55°, 65 dB, 300 ns,
500 µA and our own 400 µA, 10 µs and 3 mV. The chosen codes run from 3 to 12, at least three codes from
either end of the range. The lowest bandwidth comes with ff and high passives, where the beta multiplier's
current falls with its resistor and Cc is at its largest. The supply current is highest at ss with low
passives, for the same reason turned round, at 365 µA. The slowest settling, 109 ns, is at ff, 70 °C and
3.27 V, and the largest held gm ratio, 1.227, at fs and 70 °C.

The same five benches ran at every crossing three times before: at commit 83de920 on the schematic with wire
loads, at commit e403169 with the first drawing of the input stage, before its summing stage was degenerated
and its tails reworked, and at commit 2d77e6d, before the gate references were cut to lower the supply
current. Every figure met its row each time, with a held gm ratio of at most 1.653, 1.323 and 1.327, settling
within 126 ns, 104 ns and 114 ns, at most 358 µA, 340 µA and 426 µA, start-up within 1.49 µs, 3.15 µs and
3.53 µs and tracking within 0.58 mV, 0.65 mV and 0.104 mV. The chosen codes then ran from 2 to 11 and from 3
to 13.

## Held gm ratio under mismatch

A part is trimmed once, at 27 °C and 3.3 V, and then keeps its code over supply and temperature, so its own
mismatch adds to the drift of the crossover. `make mismatch-held` (`sweeps/mismatch_held.py`) runs the
openloop bench on 50 fixed-seed mismatch samples at the two crossings that strain the held code most, ff at
70 °C and 3.27 V and slow_cold (ss, 0 °C, 3.27 V, high passives). Each sample trims its own instance and is then
measured at the corner. The script reads every sample's log and fails on a missing or garbled one. The drift
is that of N_zero − P_full for the nominal stage with its nominal code, from a DC gm sweep between 27 °C and
the corner's temperature at 3.3 V.

The table is from `make mismatch-held` at commit a8237ca, with rutlev_input extracted from its layout and the
other blocks as schematic with wire loads.

| Corner | Nominal code | Nominal held gm ratio | Worst sample (code) | Worst held gm ratio | Samples above 2.0 | N_zero − P_full drift (mV/K) |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | 4 | 1.155 | 12 (3) | 1.339 | 0 of 50 | +0.37 |
| slow_cold | 8 | 1.209 | 39 (7) | 1.357 | 0 of 50 | -0.10 |

Every sample keeps its held gm ratio within the specification's 2.0 at both crossings, and the nominal part
stays within 1.5 there. The worst sample at each crossing trims to one code below the nominal code. Before the
tails were drawn beside their references and the P tail widened (commit e2c4493), the worst samples were 1.448
at the hot crossing and 1.451 at slow_cold, with drifts of +0.46 and +0.03 mV/K. With the first drawing of the input stage, before its summing
stage was degenerated and its tails reworked (commit e403169), the worst samples were 1.928 at the hot
crossing and 1.680 at slow_cold, with drifts of +0.76 and −0.10 mV/K. Before the bias resistor became
n-diffusion, 24 samples at the hot crossing had given a worst of 2.06, with one above 2.0.
