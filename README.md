# Rutlev

Rutlev is a rail-to-rail-input buffer macro for SKY130. It drives the 2 pF sampling capacitor of the chip's
ADC from bridge and photodiode sensor nodes that sit near either rail. It runs from the regulated analog rail
(3.27 V to 3.33 V) over 0 °C to 70 °C, on the 5 V devices only. The chip ties OUT to INM, so Rutlev works as a
unity-gain buffer.

Its main figure is a flat input transconductance across the whole input range. The NMOS pair sits on a
diode-connected native level shift, which raises the input at which the N pair turns on so that it takes over
where the P pair leaves. A standing current keeps the diode conducting at the N pair's turn-on, so the shift
exists there and follows the trim. The diode is 16 equal units, of which 1 + code are switched in by four
static pins.

```
           +------------------------------ rutlev ----------------------------------+
VDD, VSS ->| rutlev_bias    beta multiplier and start-up  -> VBN VBP VCN VCP           |
INP, INM ->| rutlev_input   N pair over a trimmed diode (1 to 16 units) over N tail    |
TRIM0..3 ->|                P pair over P tail                     -> ND1 ND2 PD1 PD2  |
           | rutlev_sum     PMOS sources and cascodes on ND, NMOS mirror on PD  -> O1  |
           | rutlev_out     NMOS common source, PMOS load, Cc (MIM) and Rz (poly)      |---> OUT
           +------------------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic (ngspice, junction areas and estimated wire loads), from the
sign-off run `signoff run signoff/rutlev.toml` after the production trim. The corners are tt (3.3 V, 27 °C),
slow_cold (ss, 3.27 V, 0 °C, high R and C) and fast_hot (ff, 3.33 V, 70 °C, low R and C), plus three
crossings kept as corners: ss with low passives, ff with high passives, and ff at 70 °C and 3.27 V.
The rows that the Rutlev specification takes on the extracted layout are judged on the schematic until the
input stage is drawn.

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| gm max/min after trim, tt | at most 1.5 | 1.249 | tt |
| gm max/min with the code held | at most 2.0 | 1.653 | ff, 70 °C, 3.27 V |
| Phase margin, 2 pF, every input level | at least 55° | 81.0° | ss with low passives |
| Unity-gain bandwidth, 2 pF, every input level | at least 8 MHz | 9.96 MHz | ff with high passives |
| DC gain, input 0.1 V to VDD - 0.1 V | at least 65 dB | 92.3 dB | fast_hot |
| Settling of 0.5 V steps to 0.1 % | at most 300 ns | 126 ns | ff with high passives |
| Yield of gm max/min at most 1.6, 50 samples at tt | at least 0.96 | 1.00 | tt |
| Yield of phase margin at least 50°, 50 samples at 0 °C, 3.27 V | at least 0.96 | 1.00 | tt, 0 °C, 3.27 V |
| Supply current, largest over input levels | at most 500 uA | 237 uA | tt |
| Tracking error of the whole circuit from power-up, tt | at most 3 mV | 0.26 mV | tt |
| Tracking error of the whole circuit from power-up | at most 3 mV | 0.66 mV | fast_hot |
| Bias start-up after a 1 us or 1 ms ramp | at most 10 us | 1.46 us | slow_cold, 1 us ramp |
| gm max/min after trim, tt (stretch) | at most 1.2 | 1.249, missed | tt |
| Input offset sigma at 0.5 V and VDD - 0.5 V (stretch) | at most 3 mV | 6.48 mV and 6.35 mV, missed | tt |
| Model against transistors, UGB error | at most 10 % | not built | |

The trim chose code 5 at tt, 6 at slow_cold and 5 at fast_hot. The model row is open, and the verdict is
SIGNOFF OPEN with every open item in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog rail and ground (VSS is the substrate) |
| INP, INM | input | 0 V to VDD |
| OUT | output | drives 2 pF, from 0.2 V to VDD - 0.25 V |
| TRIM0 to TRIM3 | input | static trim code, 3.3 V CMOS levels, switching 1, 2, 4 and 8 diode units |

## Production trim

The trim runs at 27 °C and 3.3 V. For each code, the closed-loop bandwidth of the unity-gain buffer with 2 pF
is measured at 1.9 V, 2.1 V and 2.3 V, the three levels that span the crossover. The spread of a code is the
relative standard deviation of its three bandwidths. The code with the least spread is kept, and spreads
within 0.005 of the least count as a tie, broken toward the higher code because a hump is better than a dead
zone. The code is then held over supply and temperature. `tester/trim.py` runs the procedure on the
transistors at a named corner and prints the 48 bandwidths and the chosen code. Every bench runs the same
procedure on its own instance before it measures (`benches/trim.inc`).

## Use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the
sign-off command installed on the machine. The last line of `signoff run` decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make` | the trim and the function bench at tt, with their results |
| `make test` | the unit tests, then `signoff run signoff/rutlev.toml` |
| `make crossover` | the DC gm sweep of the input stage over process, passives and temperature (`doc/crossover.md`) |
| `make crossings` | the transistor benches at the crossings outside the three corners |

`.ci/run` checks the tools, installs pytest in a venv under `build/`, and runs `make test`.

## Documents

- `doc/crossover.md`: edges, best codes and drifts of the crossover, from the DC gm sweep
- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that cover them
- `doc/failures.md`: design failures met on the way, with cause and fix
