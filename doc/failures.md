# Design failures

Each entry is a failure met while building the first whole circuit, with its cause and fix. Figures come
from the schematic unless an entry says otherwise.

## Crossover hump and dip with Ik equal to the tail current

The first DC gm sweep of rutlev_input (ideal 10 uA references, tt, 27 C) gave a best gm max/min of 1.57,
with a hump at 2.0 V and a dip at 2.35 V. The N pair's transition was about 0.8 V wide against the P pair's
0.35 V, because the diode's Vgs rose by a large step between Ik and Ik + Itail. Raising Ik to twice the tail
current (40 uA) shrinks that step, and trimming the P pair to W = 16 um evens the two flats. The same sweep
then gave 1.29 at the best code.

## Trim range ran out at ss with low passives

With units of two 1/10 native fingers, the openloop bench at ss, low R and C, 27 C and 3.3 V chose code 15
while the spread was still falling from code 14 to 15, so the trim was clipped. Every overdrive rises about
15 % there and the crossover gap grows past the codes above the typical one. Units of two 1/8 fingers move the
typical code from 6 to 5 and leave room on both sides. The chosen codes are now 12 at ss with low passives,
2 at ff with high passives and 3 at ff, 70 C and 3.27 V (`make crossings`, openloop).

## Trim measure failed on dead-zone codes

At slow_cold the codes 0 to 2 leave a dead zone at 2.3 V, where the closed-loop bandwidth falls below the
1 MHz start of the sweep. The failed measure voided the whole run. The sweep now starts at 100 kHz, and a
missing bandwidth scores 0 so that its code can never be chosen. The measure is listed as one that may fail.

## Supply current bench read a destroyed plot

The idd bench read the supply voltage right after the trim, whose plots are destroyed, and ngspice stopped.
The bench now runs an operating point first.

## Bias current moved with the supply at ss

Without a cascode on the beta multiplier's output branch, the core current moved about 20 %/V at ss and 0 C.
VCN and VCP were still drifting through the last 5 % of a 1 ms ramp, and the start-up figure came to 15 to
22 us. The branch is now cascoded from a resistor drop inside the core, which holds its drain at VDD - 0.4 V.
A first version that cascoded from VCN and VCP had false operating points and was dropped.

## Start-up figure of the lines that follow the supply

VBP and VCP sit a fixed drop below VDD, so against ground they keep moving with a 1 ms ramp, and the figure
came to 45 us for any bias design. The startup bench therefore takes VBP and VCP from VDD (VDD - VBP,
VDD - VCP) and VBN and VCN from ground.

## Planted start-up fault does not hold the bias dead everywhere

With the injector's gate tied off, the K = 4 core still pulls itself up through weak inversion and the
coupling of the supply ramp at some corners. The startup row still fails with the fault at every point, so the
fault is caught. In the sign-off run of commit e2c4493 ten of the twelve points read 1000 (a dead bias), while
fast_hot and ff_hot_low_supply with the 1 ms ramp came up late, at 25 us and 68 us. The core was not made harder
to start to make the fault read 1000 everywhere.

## Openloop operating points failed on a mismatch sample

With a servo of gain 100 (INM = level + 100 (OUT - VDD/2)), sample 45 of the 0 °C, 3.27 V yield run failed
Newton at two input levels. The fallback transient left OUT at VDD, the bench's check caught it and the run
gave no figures. A servo clamped to the rails made it worse. The servo now has unity DC gain, so the
operating point converges like the buffer itself, and a second operating point adds the offset read in the
first as a correction, so that OUT still sits within the 10 mV check of VDD/2.

## Trim check rejected a sample's own offset

The trim's check that OUT follows the input at each of its operating points used a 20 mV bound. Sample 20 of
the tt yield run has an offset above that at 2.3 V, so every code scored 0 there, the trim failed and code 0
left a dead zone. A failed operating point puts OUT near a rail, so the bound is now 0.1 V.

## Comparisons in `let` read as redirections

In ngspice's control language `<` and `>` inside a `let` are taken as file redirections, so a yield flag
written as `ol_ratio <= bar` was not computed as intended. The benches use `lt`, `le`, `gt` and `ge` in
`let` expressions.

## Supply current of a dead buffer passed

The idd bench read the supply current without checking that the buffer was working, so a stand-in that drew
200 uA with a dead output printed a passing figure. The bench now requires OUT within 0.1 V of the input at
every level, and prints no figure otherwise. The known-answer tests in `tests/test_benches.py` found it.

## Stand-alone bench runs ignored their conditions

`tester/kit.py` put the run's supply and parameters ahead of the deck, so a deck's own defaults won and the
startup bench always ran at 3.3 V with a 1 us ramp outside the sign-off tool. The conditions now come last,
as the sign-off tool writes them.

## Held crossover drifted twice the budget

With the code trimmed at 27 °C and held, N_zero − P_full drifted +1.49 mV/K at tt, +1.83 at ss and +1.15 at
ff (crossover sweep, schematic, tt's code 5), against our budget of 0.7 mV/K, which lets a held code's crossover move by at most 49 mV over 0 °C to 70 °C.
At ff, 70 °C and 3.27 V, 24 mismatch samples gave held gm ratios up to 2.06. Almost all of the native diode's
shift is overdrive, and the beta multiplier made every overdrive rise about 0.5 %/K, because its high_po
resistor has a temperature coefficient of only +0.05 %/K. So N_zero rose about 2.3 mV/K while P_full, lowered
by the rising P overdrives, rose only 0.8 mV/K.

Attempt 1 (kept) put the beta multiplier's resistor in n-diffusion (res_generic_nd, W 1 um, L 175.5 um,
+0.14 %/K), with the same 20.7 kohm at 27 °C. The overdrives now rise less with temperature, which lowers
N_zero's drift and raises P_full's. With each process's own 27 °C code held (crossover sweep at 3.3 V, 0 °C to
70 °C, schematic), the drift of N_zero − P_full came to +0.35 mV/K at tt (code 5), −0.05 at ss (code 9) and
+0.70 at ff (code 3). The openloop bench's held gm ratio at ff, 70 °C and 3.27 V fell from 1.653 to 1.339,
and 50 mismatch samples there (`make mismatch-held`, schematic with wire loads, commit 6556e36) gave a worst
of 1.893, with none above 2.0. On the final circuit, with the input stage extracted, the drift with each
process's own code held is −0.03 mV/K at ss, +0.38 at tt and +0.74 at ff (crossover record). The ff figure is
just outside the budget. The held gm ratio and its mismatch samples stay well inside the specification's 2.0
(crossings record), so we did not make a second attempt. After the P tail was degenerated and the N tail given
its own low overdrive (the flatness work below), the drift with each process's own code held is +0.11 mV/K at
ss (code 11), +0.40 at tt (code 6) and +0.47 at ff (code 4), all within the budget (`make crossover` at commit
e2c4493, input stage extracted).

## Offset sigma twice the stretch row

Offset sigma was 6.87 mV at 0.5 V and 6.54 mV at VDD − 0.5 V at tt (sign-off run of commit 2b513c6) against
the 3 mV stretch rows. The kit's mismatch is on threshold alone
(12 mV um for the 5 V PMOS, 8.2 mV um for the 5 V NMOS), so each matched pair adds its threshold sigma times
its gm over the input pair's gm. At 0.5 V input the P pair gave 4.24 mV, the summing stage's top sources
(W 40, L 2) 2.85 mV and its mirror (W 12, L 2) 3.50 mV, 6.2 mV in all. At VDD − 0.5 V the N pair gave 4.55 mV,
the sources 2.89 mV and the mirror 2.42 mV, 5.9 mV in all. A scratch op-point Monte Carlo of 200 samples at
code 5 gave 6.12 mV and 5.94 mV.

Attempt 1 made the sources W 70, L 3.5 and the mirror W 24, L 4, each at the same W/L. Sigma fell to 4.82 mV
and 4.96 mV. The mirror carries half the signal, and its gate capacitance put a pole near 70 MHz. With Cc cut
to 0.73 pF, phase margin at fast_hot fell from 74° to 62°, and the lower phase margin moved the trim's
closed-loop bandwidths enough to pick code 4 at tt (gm ratio 1.48). The mirror change was dropped.

Attempt 2 added the pairs at the same W/L (P pair W 48, L 3, N pair W 19.5, L 3). Sigma fell to 3.20 mV and
2.72 mV, but the larger drains slowed the folding nodes. Phase margin fell to 56.7° at fast_hot and 59.8° at
ss with low passives, below the 60° kept for every corner, and the held gm ratio rose to 1.61 at slow_cold.
It was dropped.

Attempt 3 kept the pairs and the mirror and made only the top sources W 70, L 3.5. Their gates sit on VBP,
outside the signal path, so we expected no bandwidth cost. The larger drains on ND1 and ND2 still moved the
trim's closed-loop bandwidths enough to pick code 4 at tt, with a gm ratio of 1.45 against 1.26. It was
dropped too. Offset sigma therefore stays near 6.4 mV, and both stretch rows are printed as missed. The
figures of the three attempts come from scratch runs of copies of the project (op-point Monte Carlo and the
openloop bench at six corners), not kept.

## Settling tail from the cascode bias lines

At slow_cold every 0.5 V step left a tail of about 0.3 mV at 150 ns that decayed with a 125 ns time constant.
It was inside the 0.5 mV band but used 60 % of it. The tail was there on the steps between 0.3 and 0.8 V too,
where the N pair is off, so the S node and its native array were not the cause. The waveforms showed PCASCODE,
VCP and VCN kicked by 22 mV to 44 mV through the gate capacitance of the cascodes, and the bias restoring them
through 2.5 uA legs and their resistor strings with the same 125 ns time constant. Every current source and
cascode moved with them, and the mismatch between the two sides of the summing stage left the tail at OUT.

A MIM of 0.52 pF from PCASCODE and VCP to VDD and from VCN to VSS cut the kick to a few millivolts. The error
of OUT at 150 ns fell to 0.04 mV to 0.07 mV, and to 0.03 mV to 0.05 mV at 200 ns (`make settle-tail`, slow_cold,
input stage extracted). At ff with high passives, the corner that settles slowest, the error is 0.11 mV at
150 ns and 0.07 mV at 200 ns (`python3 sweeps/settle_tail.py --corner ff_high_passives`). Caps of 1 pF cut the tail a little more but slowed the start-up from 1.4 us to 5.4 us
at slow_cold. The 0.52 pF caps give 3.4 us there. A cap on VCP and VCN alone left most of the tail, because
PCASCODE also feeds the two legs.

## Cc traded for bandwidth

Phase margin was 81° to 86° at every corner, while ff with high passives had only 9.96 MHz of UGB. Cc went from
22 x 22 um (0.98 pF) to 19 x 19 um (0.73 pF). With Rz left at 3.3 kohm, phase margin fell to 70.5° at
fast_hot. Raising Rz to about 4.3 kohm (L 12 um) moved the zero back under the second pole and gave 74.4°. On
that circuit the lowest UGB was 13.4 MHz (ff with high passives) and the lowest phase margin 75.0°
(fast_hot), both with the input stage extracted (sign-off run of commit 2b513c6).

## Layout: rules that Magic holds and the first floorplan missed

Two of Magic's full rules set the shape of the drawn input stage. The middle of each island of native fingers
lay more than 15 um from a p-tap, which Magic's latch-up rule refuses, so a p-tap column now runs down the
middle of the diode array between the two islands of every row. Separate 5 V n-wells must stand 2 um apart
in Magic's rules, so the P pair's well on PS keeps 2 um from the well on VDD of the P tail and the Ik source.
The layout record gives the floorplan that followed.

## Model read the pairs' drain currents

The first fit took each pair's gm at its drains and let the current reach O1 with no lag. At tt its
unity-gain bandwidth sat up to 1.6 % high on the P pair's flat, its closed-loop bandwidth at code 15 and
2.1 V was 43 MHz against the transistors' 88 MHz, and its trim chose code 6 where the transistors chose 5.
An AC run of the pairs into a held O1 showed why: the P pair delivers only 0.94 of its drain current to O1
at tt (0.88 at ss with low passives), and each fold lags by 7° to 10° at the unity-gain frequency. The fit
now takes each pair's share of the current into O1 and one pole per fold, the model trims to code 5 at tt,
and its largest UGB error there went from 7.3 % to 6.4 %.

## Testbench kicked the model at each new level

The model's testbench changed INP and INM at the same instants as the model's updates. Icarus delivered the
two changes apart, so for one step the model saw the whole jump between levels as a differential input and its
integrator took a 1.25 mV offset. The integrator's slow leak then ramped OUT through the measuring window, and
the measured gain moved by up to 0.3 % with the order in which the levels ran. The testbench now changes its
inputs half a step away from the model's updates.

## Block sweeps spent their time in gmin stepping

With the bias block in the netlist, every point of a DC sweep of the input stage needed gmin stepping, so the
32 gm sweeps of one corner took 230 s. The bias lines and O1 are now held by sources at the whole chain's
operating point, which model/stages.sp finds in a separate run, and a corner's block runs take about 80 s.

## Model fault on a stale extraction

The tester simulates the extracted input stage that `make extract` writes. A fault entry built with
`make layout` alone would redraw the patched layout and leave the clean copy's extraction in place, so the
tester would trim the unpatched stage. The model's unit-0 fault builds with `make extract`.

## Model's trim found no bandwidth at ff with high passives

The model's testbench first walked toward the -3 dB point by scaling the frequency with the square of the
gain's error, which assumes the roll-off of a single pole. At ff with high passives the model's closed loop
falls more slowly near -3 dB, the walk stopped about 1 % short, and no measured pair of points bracketed the
crossing, so `tester/trim.py --model` failed there. The testbench now brackets each crossing by steps of 1.5x
and then bisects it.

## Summing mirror out of saturation under O1

With the input at 0 V the P pair carries the signal into PD1 and PD2, which sat at VCN minus the cascode's Vgs,
about 0.31 V. The mirror's margin vds − vdsat was −12 mV at fast_hot, 19 mV at ff_hot_low_supply and 51 mV at
tt (`make headroom` on commit 264a6e7, input stage extracted). O1 sits one driver Vgs above ground (0.87 V at
fast_hot), so the mirror, its degeneration and the cascode must all fit under it. The mirror now has four times
its old W/L on twice its gate area (W 34, L 1.4 in place of W 12, L 2), so its Vdsat falls to about 0.14 V, and
the cascodes are twice as wide. Two more segments in the VCN leg's resistor string lift the mirror drains to
about 0.52 V, which leaves room for 0.19 V of degeneration. A first try at the old W/L (17/1.4) left the
cascode above the mirror 0.05 V short of its bound at fast_hot.

## Degenerated summing sources need their own gate

Every VBP device has the same overdrive, about 0.2 V, so a source on VBP with 0.2 V of degeneration would be
left with no overdrive at all. The summing sources therefore take their gate from a replica in the summing
stage, a 2/5 copy of one source with 2.5 times its resistor, fed by one VBN unit. The summing stage's VBP port
became VBN (rutlev_sum: VDD VSS ND1 ND2 PD1 PD2 VBN VCP VCN O1), and the VCP leg got four more resistor
segments so that ND1 and ND2 sit near VDD − 0.7 V, below the sources' saturation.

## Output load out of saturation near the top of the swing

With OUT at VDD − 0.25 V at fast_hot the PMOS load on VBP had a margin of −5 mV (`make headroom` on commit
264a6e7). Its Vdsat is set by the VBP overdrive, so no size on VBP could meet the 0.1 V bound. The load now has
its own gate VBO from a diode in the output stage at about half the VBP overdrive, W 396, L 1, with a margin of
0.12 V there. The output stage's VBP port became VBN (rutlev_out: VDD VSS O1 VBN OUT).

The first cut fed the diode from one VBN unit. OUT then reached VBO through the load's 0.1 pF of gate-drain
capacitance, and the diode held VBO only below about 20 MHz, so the O1-to-OUT transimpedance carried a
doublet near 10 MHz. The model's second-order roll-off missed it by 4 % to 5 %, and the model bench read a UGB
error of 12.8 % at tt against the 10 % row (`signoff sim` of the model bench on the design schematic). Three
VBN units in the diode and a 1 pF MIM from VBO to VDD cut the misfit to 0.73 %, and the largest UGB error came
back to 6.3 % to 8.7 % over the six corners.

## What sets the N transition's width

The DC gm sweep of the input stage (`make crossover`, now with the split of the N width) at commit 264a6e7
(input stage extracted, tt, 27 °C, code 5) gave an N transition 552 mV wide against the P pair's 326 mV. Of
the 552 mV, 233 mV are the N pair's own Vgs step from weak to strong inversion with its body effect, 156 mV the
diode's Vgs step as its current grows from I_k to I_k + I_tail, and 163 mV the rise of T, because the N tail
stays in triode until the N pair is nearly on. At ss and ff the split was alike (585 = 248 + 137 + 201 mV and
552 = 224 + 163 + 165 mV). The P transition is the P tail leaving saturation, which is sharp, so the two edges
could not be matched by the trim and left a hump near 2.1 V and a dip near 2.35 V (gm ratio 1.257 at tt in
the sign-off run). The figures of the three attempts below come from scratch DC sweeps and trims of copies of
the input stage's schematic on the real bias, not kept.

Attempt 1 (dropped) gave the N tail a low overdrive from its own diode, to sharpen its knee. With the P
transition still narrow, the best code's gm ratio stayed at 1.26 to 1.28.

Attempt 2 (kept, not enough alone) degenerated the P tail by 0.22 V with an n-diffusion resistor and gave it a
local replica for its gate. The P transition widened to about 460 mV and the best code's DC gm ratio fell to
1.15. The production trim then chose one code below the flattest one (ratio 1.21 to 1.25), because in the
crossover, where the pairs steer their tail currents with the common mode, the closed-loop bandwidth
exaggerates a gm hump about twice and hardly sees a dip.

Attempt 3 (kept) added the low-overdrive N tail of attempt 1, a longer Ik source (L 4) so that Ik falls less as
S rises, and larger pairs, and moved the trim levels from 1.9, 2.1 and 2.3 V to 1.9, 2.3 and 2.7 V. The levels
were chosen by running the trim's selection rule on closed-loop bandwidth tables at tt, ss, ff, sf, fs and tt,
ss and ff with both passive corners, and taking the triple whose chosen codes had the lowest DC gm ratio at
every one of them. With the old levels the trim chose code 5 at tt (1.246); with the new ones it chooses code
6, the flattest, at tt and the flattest or next to it everywhere else. The gm ratio at tt after trim is 1.128
on the design schematic (openloop bench, estimated wire loads, commit 733b302), and the trimmed codes run from
3 (ff with high passives) to 12 (ss with low passives).

## Offset: degeneration in place of area

The offset shares were measured with `make offset-shares`, which takes 50 fixed seeds at tt with mismatch
switched on in one group of devices at a time. Before the change (commit 264a6e7, input stage extracted):

| Group | 0.5 V (mV) | VDD − 0.5 V (mV) |
|---|---|---|
| Input pairs | 4.80 | 5.35 |
| Summing mirror | 3.42 | 2.42 |
| Summing sources | 3.33 | 3.26 |
| Everything else | 0.54 | 0.12 |
| Every device | 7.03 | 7.07 |

The pairs now have six times their first gate area at the same W/L. The mirror and the sources are
degenerated by about 0.2 V with res_high_po, W 2.85 um, so that each resistor's own mismatch (2.06 % over the
root of its area in um²) stays near 0.2 %. With narrower resistors (W 1.41 um) the resistors alone added
1.3 mV at 0.5 V through the mirror. A mirror of twice the area (W 34, L 1.4) lowered its share from 2.5 mV
to 1.8 mV. In scratch runs of an earlier state of the circuit, with the trim levels then at 1.9, 2.1 and
2.3 V, its gate capacitance moved the trim to code 5 at tt (ratio 1.246) and the lowest UGB to 11.5 MHz at
ff with high passives. The circuit keeps this mirror all the same, because its W/L is what lets it fit under
O1 (the note on the mirror's saturation above). With the final trim levels the sign-off run of commit
e2c4493 (input stage extracted) gives code 6 at tt, a gm ratio of 1.144 and a lowest UGB of 15.26 MHz.

A 1 pF MIM across each mirror resistor, meant to keep the mirror's pole while it was larger, put a doublet at
28 MHz into the mirror's path, which the model's single fold pole cannot follow. It raised the model bench's
largest UGB error at tt from 10.7 % to 13.1 % (both before the output stage's fix), so it was dropped. The
sources' L went from 2 to 4 um at the same W, which doubles their gate area, so their threshold sigma falls to
0.71 of its old value without adding drain capacitance on ND1 and ND2.

The shares after the change are in the offset record. On the design schematic the sign-off tool's own 50
samples gave 2.46 mV at 0.5 V and 2.49 mV at VDD − 0.5 V (commit 733b302).

## Supply current after the offset work

The offset and flatness work gave the P tail, the N tail and the summing sources gate references of their own,
each fed by a whole VBN unit (10 uA), and the output load a diode of three units (30 uA) at 11/3 of its size.
The supply current rose from 237 uA to 310 uA at tt and reached 425 uA at ss with low passives (sign-off run of
commit e2c4493). Those gates drive only static gates, so two references now run at 5 uA: the P tail's replica is a
quarter of the tail on four resistor segments, and the summing sources' replica a fifth of a source on five
times its resistor. The output load runs at 2.64 times its diode, about 90 uA in place of 124 uA.

The N tail's diode went to one tail finger at 5.2 uA as well, and then came back to two fingers at 10.4 uA.
T swings with the input near VDD and kicks VBNT through the tail's gate-drain capacitance, and the smaller
diode took twice as long to restore it. The steps between VDD - 0.8 V and VDD - 0.3 V then settled in 148 ns
at ff with high passives in place of 114 ns (sign-off run of commit 1a05e02, whose faults and drawn-stage run
were stopped once this was seen), and `sweeps/settle_tail.py` showed VBNT still 3.6 mV off 100 ns after the
step, against 0.4 mV with the earlier drawing's 10 uA diode. On the schematic the two-finger diode brought that corner back to
95 ns for 5 uA more supply current.

A first try kept the load near 112 uA and fed its diode from one VBN unit. It gave 262 uA at tt, but the model
bench's largest UGB error rose to 10.7 % at fast_hot and 11.5 % at ss with low passives, against 7.0 % to
7.9 % before. With a third of its gm the diode no longer holds VBO near the unity-gain frequency against OUT's
swing through the load's gate-drain capacitance (the note on the output load above), and the model's roll-off
cannot follow the doublet. A diode of two units brought the error back to 7.3 % and 8.9 % at tt and ss with
low passives, but at fast_hot the fit returned a roll-off of 1.35 GHz with a damping of 4.2, and the model's
fixed 50 ps steps went unstable on it (its response read nan). The diode therefore keeps its three units, and
the load's own ratio carries the saving. These figures come from `signoff sim --schematic` of design copies
that are not kept. On the final circuit the fits stay at or below 506 MHz and a damping of 1.27, where the
steps are stable. The model now steps its output roll-off exactly with a matrix exponential worked out once
from the fit, and stops with a message on a section that is not stable, so a stiff fit can no longer run to
nan (model section below).

In the sign-off run of commit a8237ca (input stage extracted) the supply current is 267 uA at tt and 365 uA at
ss with low passives, the lowest phase margin 62.0° (fast_hot, 66.8° before), the lowest UGB 15.28 MHz and the
slowest settling 109 ns.

## P tail knee ahead of the N pair's turn-on

With the input at VDD/2 the P tail sat below 0.1 V of saturation at every corner, and at ss with low passives
its current fell from 27.1 uA to 24.5 uA between 0.3 V and 1.65 V, before the N pair turns on. The tail is
degenerated, so it leaves saturation gradually, and that knee is the P pair's hand-over itself. Keeping it
saturated up to the N pair's turn-on would take 0.1 V to 0.4 V more than the tail has, and the degeneration
with it. Scratch DC sweeps of the schematic (not kept) showed that the knee does cost flatness at ss and
slow_cold: the lowest total gm sat between the knee and the turn-on there. A tail of twice the width (W 64)
lowers its Vdsat and moves the knee up by 50 mV to 70 mV, which took the DC gm ratio at the trimmed code from
1.256 to 1.208 at slow_cold and from 1.252 to 1.200 at ss with low passives, with tt unchanged at 1.13. The
circuit keeps W 64. The knee still sets the lowest gm at those two corners, and the tail knee record gives
where it falls at every corner against the N pair's turn-on.

## Source currents through li

The first drawing of the matched tails fed Ik (40 uA) from VDD and the N tail (60 uA) to VSS through li on the
tap rings, with their source columns left without met1. li is about 12.5 ohm per square, so a 0.17 um run of
tens of microns is kilohms: tens of millivolts off Ik's overdrive, and unequal source drops between the N
tail's fingers and its diode, which the 12:1 ratio cannot stand at 55 mV of overdrive. The diode feeds also
landed on the tails' gate straps far from the diodes' drains. The capacitance-only extraction cannot see any of
this. Every source column that carries current now has met1, the sources meet 2 um met2 rails that reach their
pins (the N tail's from the middle of its row, where its diode sits), and the feeds run in metal onto the
diodes' drains. By hand the drops left are under 0.3 mV, alike for every tail finger within tens of microvolts.

## A disabled OUT presented 0.33 pF

With EN low and the output stage as it was (load W 396, L 1), the enable bench read 0.27 pF to 0.33 pF on OUT
at tt, most at OUT = VDD - 0.1 V, where the load's drain junction to its n-well has almost no reverse bias.
Taking the load's drain junction out of a scratch copy removed 0.12 pF, and its gate-drain overlap to the
clamped VBO made up most of the rest. A load of L 0.5 at half the width brought the figure to 0.20 pF, but the
shorter device's output conductance raised the supply current at OUT = 0.3 V from 267 uA to 329 uA at tt, past
our 270 uA budget. The load is now W 264 at L 1, with its gate diode scaled to W 100 so that the current
ratio stays 2.64. The disabled OUT reads at most 0.25 pF at every corner, the supply current at tt is 266 uA,
and the lowest phase margin at fast_hot rose from 62.0° to 64.0° (`signoff sim`, extracted input stage, before
the overload clamp, which took it to 63.5°). The load's Vdsat rises by about a fifth, and its headroom margin
with OUT at VDD - 0.25 V at fast_hot falls from 0.136 V to 0.117 V (headroom record).

With INM on OUT, as in the chip's unity-gain connection, the pairs' gates add 0.10 pF to 0.17 pF more. The
enable bench prints that figure beside the row's, and `make enable-modes` runs the open loop with a disabled
Rutlev on OUT in that connection.

## `ac lin 2` gave one point

The enable bench's first capacitance read indexed the second point of `ac lin 2 1e6 20e6`, and ngspice
stopped with "indexing a scalar": a linear sweep of two points returned one row. The bench now sweeps 1 MHz
to 20 MHz in 20 points and reads the first and the last.

## Overload recovery at ff with high passives

With the input driven 0.3 V below VSS through 10 kohm, O1 rose to 3.2 V and the Rz switch let Cc's node stop
near 2.4 V, so Cc had about 1.5 V of extra charge to lose at the summing stage's current before OUT could move.
OUT was back within 1.6 mV 202 ns after the input returned to VDD/2 at tt and 293 ns at ff with high passives
(`signoff sim overload`, schematic blocks, extracted input stage). A PMOS from O1 to VSS with its gate at VSS
now catches O1 about 0.4 V above its running level. Its n-well sits on VBO, which lowers the catch by about
0.17 V, and L 0.7 is the shortest at which its subthreshold current at O1's running level costs at most 3.5 dB
of dc gain (L 0.5 cost 11 dB to 16 dB at fast_hot, and L 1 caught too high for slow_cold). The recovery is now
97 ns to 140 ns at five corners and 180 ns at ff with high passives.

What is left there is the rise of OUT by 1.6 V at about 13 V/us, with O1 held only 60 mV below its running level:
a Miller slew, with some 11 uA that the summing stage sinks from Cc, which is at its largest there (0.86 pF in
the model's fit). Two more attempts
did not reach 150 ns. Cc 10 % and 20 % smaller gave 169 ns and 166 ns, and the smaller one took the phase margin
at fast_hot to 54.1°, below the 55° row. Summing sources 25 % stronger (W 50 on 0.8 R) left the low side at
181 ns, shortened the high side from 147 ns to 127 ns, and raised the supply current at tt to 278 uA, past our
270 uA budget. The row stays in the pending list at that corner with its 180 ns.

The clamp has its own cost at the crossing of slow NMOS and fast PMOS (fs) at 70 °C, which is not a corner of
the sign-off (`make crossings` at commit ff7efa9, crossings record). The driver then needs the most Vgs, so O1
runs highest, and the clamp catches lowest and leaks most. The DC gain there fell from 106.6 dB to 73.7 dB and
the follower's tracking error rose from 0.085 mV to 1.02 mV, both within their rows. A catch that followed the
driver's own Vgs, from a small replica of the driver, would keep the margin over the process skew. It is not
built yet.

## Model's clipping and the crossover's shape

The model clipped its output where the output stage alone keeps a tenth of its peak gain, 0.16 V to 0.39 V
inside the rails depending on the corner, while a follower on the transistors tracks to within 0.3 mV of its
input from 0.3 V to VDD - 0.3 V, because the loop keeps its gain until the output stage is all but out of range.
The model now takes its range from the trimmed transistor follower with its input at each rail, and the model
bench compares the two followers at 0.1 V, 0.3 V, VDD - 0.3 V and VDD - 0.1 V. The logistics missed the
crossover's shape by up to about 6 % of the peak gm, which was most of the UGB error (6 % to 8 %). The fit
now keeps the measured gm over the logistics' sum at every sweep level and code, and the error fell to 2 % to
3 % (model bench, sign-off run). At fast_hot the free fit of the output roll-off came out unstable (its
second-order term below zero), because the response there is nearly first order, so the roll-off frequency is
then held on a grid from 20 MHz to 5 GHz and the best stable fit is kept.

## Model's code two above the transistors' at ss with low passives

The production trim reads the closed-loop bandwidth of the follower, and the model's reads 20 % to 27 % below
the transistors' at tt (code 6: 27.2, 27.2 and 30.3 MHz against 37.5, 35.4 and 34.9 MHz at 1.9 V, 2.3 V and
2.7 V), while its open-loop UGB agrees within 3 %. In the follower INM moves with OUT, so the input level moves
with the signal, and the pairs' drain currents rise on both sides at 8 uA/V to 50 uA/V. The fold cancels that
only at DC, because one side reaches O1 directly and the other through the mirror, so above a few MHz part of
it reaches O1 as a common-mode path with a lead. The openloop bench holds INM still and never shows it: driving
INP and INM separately on the transistors predicts their closed loop within 1 % to 3 %, and the open-loop gain
alone predicts it 20 % to 25 % low, where the model sits. A per-code common-mode capacitance fitted from
common-mode runs of the pairs (16 fF at code 0 to 77 fF at code 15 at tt) brought the model's closed loop to
29.2, 29.0 and 32.3 MHz at tt, with a time constant still short of the transistors' at the crossing, and was
tried at tt alone, in a design copy that is not kept. It was left out, because it was not run at the other
corners or on the model bench, and its low codes gave closed-loop readings that did not repeat. The model's
code is within one of the transistors' at five corners and two above at ss with low passives. Following the
closed loop would need the common-mode path as a level-dependent term of its own, fitted against the measured
differential response.
