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
coupling of the supply ramp at some corners. The startup row still fails with the fault (29.9 us at tt with a
1 us ramp, 1000 at slow_cold), so the fault is caught. The core was not made harder to start to make the
fault read 1000 everywhere.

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
