# Rutlev

Rutlev is a rail-to-rail-input buffer macro for SKY130. It drives the 2 pF sampling capacitor of the chip's
ADC from bridge and photodiode sensor nodes that sit near either rail. It runs from the regulated analog rail
(3.27 V to 3.33 V) over 0 °C to 70 °C, on the 5 V devices only. The chip ties OUT to INM, so Rutlev works as a
unity-gain buffer.

Its main figure is a flat input transconductance across the whole input range. The NMOS pair sits on a
diode-connected native level shift, which raises the input at which the N pair turns on so that it takes over
where the P pair leaves. A standing current keeps the diode conducting at the N pair's turn-on, so the shift
exists there and follows the trim. The diode is 16 equal units, of which 1 + code are switched in by four
static pins. The two hand-overs are made alike in width: the P tail is degenerated, which stretches the P
pair's, and the N tail runs at a low overdrive, which shortens the N pair's. The summing stage's mirror and
sources are degenerated, which cut their shares of the input offset at 0.5 V from 3.4 mV and 3.3 mV to 1.7 mV
and 0.8 mV (offset record and failure notes). The input stage is
drawn (right), and its extracted netlist is what every bench simulates.

<table>
<tr>
<td>

```
           +------------------- rutlev -------------------+
VDD, VSS ->| rutlev_bias   beta multiplier, start-up,     |
EN ------->|               EN inverter and clamps         |
           |               -> VBN VBP VCN VCP ENB         |
INP, INM ->| rutlev_input  N pair over a trimmed diode    |
TRIM0..3 ->|               (1 to 16 units) over N tail,   |
           |               P pair over P tail             |
           |               -> ND1 ND2 PD1 PD2             |
           | rutlev_sum    degenerated PMOS sources and   |
           |               cascodes on ND, degenerated    |
           |               NMOS mirror on PD      -> O1   |
           | rutlev_out    NMOS common source, PMOS load, |---> OUT
           |               Cc (MIM) and switched Rz,      |
           |               O1 clamp                       |
           +----------------------------------------------+
```

</td>
<td><img src="doc/rutlev_input_layout.png" width="300" alt="rutlev_input layout"></td>
</tr>
</table>

## Results

The figures come from `make signoff` at commit 61c4b61, which runs both configurations.
`signoff run signoff/rutlev.toml` simulates the
whole circuit with rutlev_input extracted from its layout (Magic, capacitance only) and the other three blocks
as schematic with estimated wire loads, and compares the real-number model with it.
`signoff run signoff/rutlev_input.toml` checks the drawn stage alone. The corners are tt (3.3 V, 27 °C),
slow_cold (ss, 3.27 V, 0 °C, high R and C) and fast_hot (ff, 3.33 V, 70 °C, low R and C), plus three crossings
kept as corners: ss with low passives, ff with high passives, and ff at 70 °C and 3.27 V. Every figure is the
worst over those six corners unless the row names one. The sign-off table labels every row "schematic", while
the decks it ran hold the extracted rutlev_input (each run's cells.spice).

| Row | Limit | Sign-off (extracted input stage) | Worst corner |
|---|---|---|---|
| gm max/min after trim, tt | at most 1.5 | 1.129 | tt |
| gm max/min with the code held | at most 2.0 | 1.209 | slow_cold |
| gm max/min with the code held, drawn stage alone | at most 2.0 | 1.209 | slow_cold |
| Phase margin, 2 pF, every input level | at least 55° | 63.5° | fast_hot |
| Unity-gain bandwidth, 2 pF, every input level | at least 8 MHz | 15.54 MHz | ff with high passives |
| DC gain, input 0.1 V to VDD - 0.1 V | at least 65 dB | 99.7 dB | fast_hot |
| Settling of 0.5 V steps to 0.1 % | at most 300 ns | 105 ns | ff with high passives |
| Yield of gm max/min at most 1.6, 50 samples at tt | at least 0.96 | 1.00 | tt |
| Yield of phase margin at least 50°, 50 samples at 0 °C, 3.27 V | at least 0.96 | 1.00 | tt, 0 °C, 3.27 V |
| Supply current, largest over input levels | at most 500 uA | 266 uA | tt |
| Supply current at tt (our budget) | at most 270 uA | 266 uA | tt |
| Supply current at every corner (our own row) | at most 400 uA | 363 uA | ss with low passives |
| Tracking error of the whole circuit from power-up, tt | at most 3 mV | 0.053 mV | tt |
| Tracking error of the whole circuit from power-up | at most 3 mV | 0.116 mV | fast_hot |
| Bias start-up after a 1 us or 1 ms ramp | at most 10 us | 3.79 us | slow_cold, 1 us ramp |
| gm max/min after trim, tt (stretch) | at most 1.2 | 1.129 | tt |
| Input offset sigma at 0.5 V (stretch) | at most 3 mV | 2.78 mV | tt, 50 samples |
| Input offset sigma at VDD - 0.5 V (stretch) | at most 3 mV | 2.31 mV | tt, 50 samples |
| Model against transistors, largest UGB error over input levels | at most 10 % | 3.1 % (model against extracted) | fast_hot |
| Model follower against the transistors' at 0.1 V, 0.3 V, VDD - 0.3 V and VDD - 0.1 V (our own row) | at most 2 mV | 0.115 mV | fast_hot |
| Supply current with EN low (our own row) | at most 1 uA | 0.022 uA | fast_hot |
| OUT leakage with EN low (our own row) | at most 100 nA | 2.3 nA | ff, 70 °C, 3.27 V |
| OUT capacitance with EN low, 1 MHz and 20 MHz (our own row) | at most 0.3 pF | 0.254 pF | ss with low passives |
| Wake-up after EN rises (our own row) | at most 10 us | 2.96 us | slow_cold |
| Overload recovery from 0.3 V below VSS (our own row) | at most 150 ns | 180 ns (missed, pending) | ff with high passives |

The trim chose code 6 at tt, 8 at slow_cold, 5 at fast_hot, 12 at ss with low passives, 3 at ff with high
passives and 4 at ff, 70 °C and 3.27 V. The drawn input stage measures 124.19 um by 76.99 um (9561 um²) and
carries 740 fF of extracted wiring. Each tail shares a row with its reference, and the P tail's resistor string
is common-centroid (layout note). It passes DRC in the kit's KLayout deck and in Magic's full rules, and
LVS, and signoff/rutlev_input.toml ends SIGNOFF PASS. signoff/rutlev.toml ends SIGNOFF OPEN: every row is met at
every corner but our own overload recovery at ff with high passives (180 ns against 150 ns), which stands in
`signoff/pending` after three attempts (failure notes). Every stretch row is met. `signoff/pending` also holds
the three blocks that are not drawn yet (rutlev_bias, rutlev_sum and rutlev_out), whose locked rows wait for
their own configurations. Its four planted faults are caught: the unit-0 switch on S (on the transistors and on
the model), the start-up injector's gate held off, and the injector left ungated while EN is low, which draws
114 uA with EN low at tt.

The supply current is 266 uA at tt, so the lowest UGB times 2 pF over the current at tt is 117 MHz·pF/mA. The
crossover's held drift is within our budget of 0.7 mV/K: with each process's own code it is +0.08 mV/K at ss,
+0.27 at tt and +0.37 at ff (`make crossover` at commit ff7efa9, crossover record).

A schematic column (every bench with `signoff sim --schematic`, rutlev_input's bare schematic in place of its
layout) was last run at commit 3f207e5 for the circuits of a8237ca, before the EN pin, the smaller output load
and the overload clamp, and was not run again. Its figures then lay within 0.4° and 0.4 dB of the extracted
ones, except the offset sigma at 0.5 V, which read 3.11 mV on the schematic against the stretch row's 3 mV,
because the two netlists hand the kit's random numbers to the devices in another order.

### Power-down

EN (high = on, a 3.3 V CMOS level like the trim pins) switches the whole macro. One inverter in rutlev_bias
makes ENB. With EN low, minimum-size switches clamp VBP, the cascode gate and VCP to VDD and VBN and VCN to VSS,
so every mirror of the macro is off, and the start-up injector is opened by its own series switch, because it
would otherwise drive about 200 uA from the clamped VBP into the clamped VBN. In rutlev_out, O1 is clamped to
VSS and the output load's gate to VDD, and a switch in series with Rz lets Cc float, so OUT is high impedance
and a second buffer can drive the same ADC input. When EN rises, the beta multiplier starts from zero current
and the injector fires again.

The enable bench (benches/enable.sp) takes the buffer from running to EN low and reads its rows from
transients 10 us to 30 us later: at most 22 nA of supply current with the input at 0 V, VDD/2 and VDD, and at
most 2.3 nA into OUT forced to 0.1 V, VDD/2 and VDD - 0.1 V. OUT presents at most 0.254 pF with INM held at its
level. With INM on OUT, as in the unity-gain connection, the pairs' gates add 0.10 pF to 0.17 pF, which the
bench prints beside the row. After EN rises from 1 us or 100 us low, OUT stays within 1 mV of its level after
1.83 us to 2.96 us. `make enable-modes` runs supply ramps of 1 us and 1 ms with EN high, EN rising 5 us after
the ramp, a 50 ns EN glitch and a code changed while EN is low at every corner, and the openloop bench with a
disabled Rutlev on OUT (EN modes record).

### Overload

With the input driven past a rail through 10 kohm, the loop pins O1. A PMOS from O1 to VSS with its gate at VSS
and its n-well on VBO catches O1 about 0.4 V above its running level, so that Cc has little extra charge to
lose when the input returns. The overload bench (benches/overload.sp) drives the input 0.3 V below VSS and then
0.3 V above VDD, and times OUT back to within 1.6 mV of its level after the input returns to VDD/2: 97 ns to
140 ns from below at five corners and 180 ns at ff with high passives, where the rest is a Miller slew at the
lowest current over the largest Cc, and 96 ns to 147 ns from above. No phase reversal was seen.
The clamp leaks most where O1 runs highest and the clamp catches lowest, at fs and 70 °C, a crossing outside
the sign-off corners: the DC gain there is 73.7 dB and the tracking error 1.02 mV, both within their rows
(crossings record).

The offset shares of each group of devices, before and after the degeneration, are in the offset record and
the failure notes, and the operating point of every device at the headroom cases is in the headroom record,
with the P tail's knee in the tail knee record. At the two crossings that strain the held code most, 50
mismatch samples each (`make mismatch-held` at commit ff7efa9, extracted) kept every held gm ratio within 2.0,
the worst being 1.415 at ff, 70 °C and 3.27 V and 1.341 at slow_cold (crossings record). All five benches
also meet their rows at the eleven crossings of process, passives, supply and temperature (`make crossings` at
commit ff7efa9, whose circuits are those of the sign-off run).

## Model

`model/rutlev.sv` is the real-number SystemVerilog model that the chip's simulations use in place of the
transistors. Its ports are INP, INM and VDD (real), TRIM[3:0], EN and OUT (real). Each pair's gm is a logistic
of the input level, with half its gm at its centre: the P pair falls about c_p with width w_p, and the N pair
rises about c_n(code) with width w_n(code). The logistics miss the crossover's shape by up to about 6 % of the
peak gm, so their sum is scaled by a table of the measured gm over that sum, at every code and every 50 mV of
input level. Each pair's current, bounded by its tail so that the buffer slews, reaches O1 through the pole of
its fold. A Miller integrator with finite DC gain follows, then the zero of the nulling resistor, at
Cc (Rz - 1/gm2), the output stage's second-order roll-off and the output range. The roll-off is stepped exactly
by a matrix exponential worked out once from the fit, and a section that is not stable stops the run. With EN
low the model draws no current (`idd` is 0) and OUT holds its last value in place of a high impedance. When EN
rises, OUT stays held for the fitted wake time, and the loop then runs on from its held state. The input offset
parameter VOS is 0 by default. The model steps at a fixed 50 ps and reads a fit file named by
`+rutlev_fit=PATH`. Icarus (`-g2012`) and Verilator (`--timing`) build it with every warning on, with its
testbench as top (`make model-check`, run by CI). Linted alone under `-Wall`, Verilator reports `gm` and `idd`,
which only a testbench reads, as unused.

Nothing in the fit file is typed in. `model/fit.py` fits it from block runs at the corner being modelled:
model/stages.sp gives the transimpedance from O1 to OUT (Cc, the DC gain, the zero and the roll-off), the
output stage's gm and the supply current, and model/pairs.sp gives each pair's gm against input level at every
code with the summing stage as its load, each pair's share of the current into O1, the tail currents and the
fold poles. The output range comes from the trimmed transistor follower (model/follower.sp) with its input at
each rail, and the wake time from the enable bench at the same corner. When the free fit of the roll-off is not
stable, as at fast_hot where the response is nearly first order, the roll-off frequency is held on a grid and
the best stable fit is kept. The fit prints its residuals.

The `model` bench of signoff/rutlev.toml (`model/bench.py`) runs at each corner on the cells that sign-off
hands it. It trims the transistors and measures their unity-gain bandwidth at every input level of the
openloop bench, sweeps the blocks, runs the follower and the enable bench, fits the model, runs it in Icarus at
the same code and levels, and prints the per-level table, the fitted values and `ugb_err_pct`, the largest
error. It then runs both followers at 0.1 V, 0.3 V, VDD - 0.3 V and VDD - 0.1 V and prints `follow_err_mv`,
the largest difference of the model's settled OUT from the transistors'. The figures below are from the
sign-off run of commit 61c4b61, with rutlev_input extracted.

| Corner | Code | Largest UGB error | Follower, model less transistors at 0.1 / 0.3 / VDD - 0.3 / VDD - 0.1 V (mV) | Range from the follower | Wake time |
|---|---|---|---|---|---|
| tt | 6 | 2.5 % | +0.042 / +0.052 / +0.001 / +0.002 | 22.4 mV to VDD - 0.2 mV | 2.35 us |
| slow_cold | 8 | 2.8 % | +0.030 / +0.033 / +0.001 / +0.001 | 17.9 mV to VDD - 0.1 mV | 2.96 us |
| fast_hot | 5 | 3.1 % | +0.051 / +0.115 / -0.010 / -0.006 | 30.8 mV to VDD - 0.5 mV | 1.83 us |
| ss, low passives | 12 | 3.0 % | +0.044 / +0.076 / -0.002 / +0.001 | 30.3 mV to VDD - 0.2 mV | 2.20 us |
| ff, high passives | 3 | 2.2 % | +0.037 / +0.041 / +0.001 / +0.001 | 16.7 mV to VDD - 0.1 mV | 2.52 us |
| ff, 70 °C, 3.27 V | 4 | 2.5 % | +0.043 / +0.084 / -0.009 / -0.006 | 26.8 mV to VDD - 0.5 mV | 2.13 us |

The largest UGB error now sits at the top input level at every corner. At fast_hot the fitted zero and roll-off
(a zero of -3.1 GHz and a roll-off of 755 MHz with a damping of 2.4) stand in for the circuit's Rz and output
pole as a pair, and the bandwidth error there is 3.1 %. Rutlev has no logic: its trim pins are static and drive
the switches directly, so it has no OpenROAD flow and no logic fault.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog rail and ground (VSS is the substrate) |
| INP, INM | input | 0 V to VDD |
| OUT | output | drives 2 pF, with at least 65 dB of open-loop gain from 139 mV to VDD - 36.5 mV at fast_hot, the narrowest corner of the datasheet's output range (`make datasheet` at ef5ee76, extracted input stage) |
| TRIM0 to TRIM3 | input | static trim code, 3.3 V CMOS levels, switching 1, 2, 4 and 8 diode units |
| EN | input | 3.3 V CMOS level: high runs the buffer; low draws no supply current and leaves OUT high impedance |

## Production trim

The trim runs at 27 °C and 3.3 V. For each code, the closed-loop bandwidth of the unity-gain buffer with 2 pF
is measured at 1.9 V, 2.3 V and 2.7 V, the three levels that span the crossover. The spread of a code is the
relative standard deviation of its three bandwidths. The code with the least spread is kept, and spreads
within 0.005 of the least count as a tie, broken toward the higher code because a hump is better than a dead
zone. The code is then held over supply and temperature. `tester/trim.py` runs the procedure on the
transistors at a named process (`--corner tt`, with `--res`, `--cap`, `--temp` and `--vdd` for the rest of a
corner) and prints the 48 bandwidths and the chosen code. Every bench runs the same procedure on its own
instance before it measures (`benches/trim.inc`).

The levels were 1.9 V, 2.1 V and 2.3 V until the two hand-overs were made wider (design review case E3). In
the crossover the pairs steer their tail currents with the common mode, and the closed-loop bandwidth there
exaggerates a gm hump about twice while it hardly sees a dip, so at the old levels the trim chose one code
below the flattest. The new levels were chosen by running the selection rule on bandwidth tables at every
process and passive corner and taking the triple whose chosen codes had the lowest gm ratio at each of them.

`tester/trim.py --model` runs the same procedure on the model. It sweeps the blocks of the same circuit (the
extracted input stage) at 27 °C and 3.3 V at the named process and passives, fits the model, measures the
model's closed-loop bandwidths in Icarus, and prints the bandwidths, the code, its spread, the fitted c_n at
that code, and the model's gm ratio at that code with its verdict against the specification's 1.5. It exits
non-zero when the verdict fails. The second unit-0 fault (`unit0_switch_on_s_model`) runs it at tt: with the
diode shorted, the fitted c_n at the chosen code falls from 2.05 V (code 7) to 1.06 V (code 15), and the
model's gm ratio rises from 1.208 to 1.982 (`make datasheet` at commit ef5ee76 and the fault's run in the
sign-off run of commit 61c4b61).

The codes below come from `tester/trim.py` and `tester/trim.py --model` at each corner, run by `make datasheet`
at commit ef5ee76, both on the extracted input stage.

| Corner | Transistors | Model | Model's gm ratio at its code |
|---|---|---|---|
| tt | 6 | 7 | 1.208 |
| slow_cold | 8 | 9 | 1.237 |
| fast_hot | 5 | 6 | 1.251 |
| ss, low passives | 12 | 14 | 1.164 |
| ff, high passives | 3 | 3 | 1.172 |
| ff, 70 °C, 3.27 V | 4 | 4 | 1.173 |

The model picks the transistors' code at ff with high passives and at ff, 70 °C and 3.27 V, one code higher
at tt, slow_cold and fast_hot, and two higher at ss with low passives. The trim reads the closed-loop
bandwidth of the follower, where INM moves with OUT, and the transistors then carry a common-mode path through
the fold that the openloop bench, which the model is fitted to, never shows: the model's closed-loop bandwidth
reads 20 % to 27 % below the transistors' at tt (failure notes). Its gm ratio at its own code passes at every
corner.

## Use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic and Netgen, Icarus Verilog 13 and
Verilator 5, Python 3.11 with pytest, numpy and klayout, and `signoff`, the sign-off command installed on the machine. The last line of `signoff run` decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make` | the trim and the function bench at tt, and the trim on the model at tt, with their results |
| `make test` | the layout, the unit tests, the model's build check, then `signoff run` on every configuration in `signoff/` |
| `make model-trim` | `tester/trim.py --model --corner tt`: the production trim on the model and its verdict |
| `make model-check` | builds the model and its testbench in Icarus and Verilator with every warning on |
| `make datasheet` | characterises the buffer and writes doc/datasheet.md and its plots from the last `make signoff` |
| `make layout` | draws rutlev_input into build/gds/rutlev_input.gds (klayout.db) |
| `make layout-picture` | redraws doc/rutlev_input_layout.png from that GDS |
| `make extract` | writes the extracted input stage that the project's own scripts simulate |
| `make crossover` | the DC gm sweep of the input stage over process, passives and temperature (`doc/crossover.md`) |
| `make crossings` | every transistor bench at the crossings outside the three corners |
| `make mismatch-held` | the held gm ratio of 50 mismatch samples at ff, 70 °C, 3.27 V and at slow_cold |
| `make settle-tail` | the settling tail of the four steps at slow_cold, and the bias and gate lines behind it |
| `make headroom` | the operating point of every device at the headroom cases, written to the headroom record |
| `make tail-knee` | where the P tail leaves saturation against the N pair's turn-on at every corner, written to the tail knee record |
| `make enable-modes` | supply ramps, a late EN, an EN glitch and a code changed while off at every corner, and the open loop beside a disabled neighbour, written to the EN modes record |
| `make offset-shares` | the offset sigma of each group of devices from 50 fixed-seed samples, written to the offset record |

The project's own scripts (`tester/trim.py` and everything in `sweeps/`) simulate rutlev_input from the
netlist that `signoff extract` writes, never from its schematic, which carries no wire loads, and print which
netlist they used. `.ci/run` checks the tools (ngspice, signoff, KLayout, Magic, Netgen, Icarus and
Verilator), installs pytest, numpy and klayout in a venv under `build/`, puts that venv first on the path so
that sign-off's command benches run with those packages, and runs `make test`.

## Documents

- `doc/datasheet.md`: the datasheet, generated by `make datasheet`
- `doc/rutlev_input_layout.md`: floorplan, matching, centroids and pins of the drawn input stage
- `doc/crossover.md`: edges, best codes and drifts of the crossover, from the DC gm sweep
- `doc/crossings.md`: every bench at the crossings, and the held gm ratio under mismatch
- `doc/headroom.md`: operating point of every device at the headroom cases, generated by `make headroom`
- `doc/tail_knee.md`: the P tail's knee against the N pair's turn-on, generated by `make tail-knee`
- `doc/offset.md`: offset sigma by group of devices, generated by `make offset-shares`
- `doc/enable_modes.md`: EN mode changes and the disabled neighbour, generated by `make enable-modes`
- `doc/design_review.rst`: the review cases of the plan, their fixes and the runs that cover them
- `doc/failures.md`: design failures met on the way, with cause and fix
