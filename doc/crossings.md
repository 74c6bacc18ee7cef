# Crossings

The three sign-off corners do not cover every combination that the supply, temperature and passive ranges
allow. We run each of the five benches once at each remaining crossing with `make crossings`
(`sweeps/crossings.py`), which trims at 27 °C and 3.3 V at the crossing's process and passives and then
measures at its own temperature and supply. The startup bench runs with a 1 µs supply ramp there. The first
three crossings are also corners of the sign-off configuration, so CI holds them to every row.

The tables below come from one nominal run per crossing and bench, at commit ff7efa9 (the circuits and layout
of the sign-off run of 61c4b61), with rutlev_input extracted from its layout and the other blocks as schematic
with wire loads. They were read from the output of
`python3 sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function`.

## Openloop

| Process | Passives | Temp (°C) | VDD (V) | Code | gm ratio | UGB min (MHz) | PM min (°) | Gain min (dB) |
|---|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 12 | 1.192 | 25.1 | 67.6 | 107.0 |
| ff | high | 27 | 3.3 | 3 | 1.172 | 15.5 | 73.6 | 113.8 |
| ff | typical | 70 | 3.27 | 4 | 1.155 | 17.4 | 68.9 | 101.8 |
| ss | typical | 70 | 3.3 | 9 | 1.172 | 20.0 | 72.5 | 97.8 |
| ff | typical | 0 | 3.27 | 4 | 1.151 | 18.6 | 69.3 | 115.9 |
| sf | typical | 0 | 3.3 | 5 | 1.142 | 18.3 | 69.7 | 115.4 |
| sf | typical | 70 | 3.3 | 5 | 1.167 | 17.3 | 69.4 | 100.0 |
| fs | typical | 0 | 3.3 | 6 | 1.216 | 19.3 | 73.2 | 93.0 |
| fs | typical | 70 | 3.3 | 6 | 1.227 | 17.7 | 72.5 | 73.7 |
| tt | high | 27 | 3.3 | 5 | 1.151 | 16.5 | 75.6 | 113.6 |
| tt | low | 27 | 3.3 | 7 | 1.192 | 22.1 | 66.1 | 108.5 |

## Settle, idd, startup and function

| Process | Passives | Temp (°C) | VDD (V) | Settling (ns) | Supply current (µA) | Start-up, 1 µs ramp (µs) | Tracking error (mV) |
|---|---|---|---|---|---|---|---|
| ss | low | 27 | 3.3 | 67.4 | 363.5 | 2.68 | 0.075 |
| ff | high | 27 | 3.3 | 104.5 | 196.8 | 3.46 | 0.042 |
| ff | typical | 70 | 3.27 | 103.8 | 257.7 | 2.93 | 0.084 |
| ss | typical | 70 | 3.3 | 78.3 | 337.7 | 3.12 | 0.093 |
| ff | typical | 0 | 3.27 | 94.0 | 212.1 | 2.98 | 0.040 |
| sf | typical | 0 | 3.3 | 89.4 | 224.1 | 3.31 | 0.046 |
| sf | typical | 70 | 3.3 | 84.7 | 275.9 | 3.22 | 0.141 |
| fs | typical | 0 | 3.3 | 94.3 | 266.8 | 2.85 | 0.080 |
| fs | typical | 70 | 3.3 | 93.3 | 318.8 | 2.82 | 1.018 |
| tt | high | 27 | 3.3 | 99.9 | 226.2 | 3.56 | 0.042 |
| tt | low | 27 | 3.3 | 77.6 | 320.2 | 2.56 | 0.072 |

Every crossing meets every row that its bench prints: the held gm ratio of 2.0, 8 MHz, 55°, 65 dB, 300 ns,
500 µA and our own 400 µA, 10 µs and 3 mV. The chosen codes run from 3 to 12, at least three codes from
either end of the range. The lowest bandwidth comes with ff and high passives, where the beta multiplier's
current falls with its resistor and Cc is at its largest. The supply current is highest at ss with low
passives, for the same reason turned round, at 364 µA. The slowest settling, 105 ns, is at ff with high
passives, and the largest held gm ratio, 1.227, at fs and 70 °C.

The overload clamp on O1 costs most at fs and 70 °C. There the output driver, a slow NMOS, needs the most Vgs,
so O1 runs highest, while the clamp, a fast PMOS, catches lowest and leaks most at its running level. The DC
gain there fell from 106.6 dB to 73.7 dB, 8.7 dB above the row, and the offset that the clamp's current asks
of the input rose to 0.66 mV at 0.5 V and 0.77 mV at VDD - 0.5 V, so the follower's tracking error reads
1.02 mV against the row's 3 mV. At fs and 0 °C the gain is 93.0 dB and the tracking error 0.08 mV. Every row
still holds, and the failure notes give the cause.

The same five benches ran at every crossing four times before: at commit 83de920 on the schematic with wire
loads, at commit e403169 with the first drawing of the input stage, before its summing stage was degenerated
and its tails reworked, at commit 2d77e6d, before the gate references were cut to lower the supply
current, and at commit 3f207e5, before the EN pin, the smaller output load and the overload clamp. Every
figure met its row each time, with a held gm ratio of at most 1.653, 1.323, 1.327 and 1.227, settling
within 126 ns, 104 ns, 114 ns and 109 ns, at most 358 µA, 340 µA, 426 µA and 365 µA, start-up within 1.49 µs,
3.15 µs, 3.53 µs and 3.55 µs and tracking within 0.58 mV, 0.65 mV, 0.104 mV and 0.141 mV. The chosen codes then
ran from 2 to 11 and from 3 to 13, and from 3 to 12 at 3f207e5, where the lowest DC gain was 99.8 dB.

## Held gm ratio under mismatch

A part is trimmed once, at 27 °C and 3.3 V, and then keeps its code over supply and temperature, so its own
mismatch adds to the drift of the crossover. `make mismatch-held` (`sweeps/mismatch_held.py`) runs the
openloop bench on 50 fixed-seed mismatch samples at the two crossings that strain the held code most, ff at
70 °C and 3.27 V and slow_cold (ss, 0 °C, 3.27 V, high passives). Each sample trims its own instance and is then
measured at the corner. The script reads every sample's log and fails on a missing or garbled one. The drift
is that of N_zero − P_full for the nominal stage with its nominal code, from a DC gm sweep between 27 °C and
the corner's temperature at 3.3 V.

The table is from `make mismatch-held` at commit ff7efa9, with rutlev_input extracted from its layout and the
other blocks as schematic with wire loads.

| Corner | Nominal code | Nominal held gm ratio | Worst sample (code) | Worst held gm ratio | Samples above 2.0 | N_zero − P_full drift (mV/K) |
|---|---|---|---|---|---|---|
| ff_hot_low_supply | 4 | 1.155 | 30 (3) | 1.415 | 0 of 50 | +0.37 |
| slow_cold | 8 | 1.209 | 15 (6) | 1.341 | 0 of 50 | -0.10 |

Every sample keeps its held gm ratio within the specification's 2.0 at both crossings, and the nominal part
stays within 1.5 there. The worst sample at the hot crossing trims to one code below the nominal code, and at
slow_cold to two below. Before the EN pin, the smaller output load and the overload clamp (commit a8237ca) the
worst samples were 1.339 at the hot crossing and 1.357 at slow_cold, with the same nominal codes. Before the
tails were drawn beside their references and the P tail widened (commit e2c4493), the worst samples were 1.448
at the hot crossing and 1.451 at slow_cold, with drifts of +0.46 and +0.03 mV/K. With the first drawing of the input stage, before its summing
stage was degenerated and its tails reworked (commit e403169), the worst samples were 1.928 at the hot
crossing and 1.680 at slow_cold, with drifts of +0.76 and −0.10 mV/K. Before the bias resistor became
n-diffusion, 24 samples at the hot crossing had given a worst of 2.06, with one above 2.0.
