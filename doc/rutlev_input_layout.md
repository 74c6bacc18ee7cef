# rutlev_input layout

The input stage is drawn by one klayout.db script, `layout/rutlev_input.py` (`make layout`), which writes
build/gds/rutlev_input.gds. Every device is a row of fingers drawn by one function, and every strap is placed
by explicit coordinates in the script. The cell measures 61.93 um by 63.34 um (3922 um², the figure
rutlev_input.area_um2 of the sign-off run below), with its lower left corner at the origin. All devices are
5 V parts, so a single HVI shape covers the whole cell.

![rutlev_input layout](rutlev_input_layout.png)

The picture is made by `make layout-picture` (layout/picture.py) with the kit's layer colours, with HVI, the
implants and the cuts hidden.

## Floorplan

The native diode array fills the middle of the cell. Below it, in one p-tap ring, sit the N tail (left) and the
16 unit switches (right of it). Above the array, the P tail and the Ik source share one row in an n-well on
VDD (top left). The two input pairs are stacked on the right, the N pair directly above the array and the
P pair above it in its own n-well on PS, with an n-tap on PS. The two n-wells are 2 um apart, because Magic
asks that much between separate HV wells.

| Device | Drawn as | Finger (W x L, um) |
|---|---|---|
| XMK (Ik source) | 8 fingers, one row with XMPT, gates on VBP | 8 x 2 |
| XMPT (P tail) | 4 fingers, sharing a VDD column with XMK | 8 x 2 |
| XMP1, XMP2 | 4 fingers each, ABBA, a dummy at each end | 4 x 1 |
| XMN1, XMN2 | 4 fingers each, ABBA, a dummy at each end | 1.625 x 1 |
| XMNT (N tail) | 6 fingers | 6 x 2 |
| XMD0A to XMD15B | 32 native fingers in a 4 x 8 array, 28 dummies around it | 1 x 8 |
| XMS0 to XMS15 | 8 islands of two switches that share a T column | 4 x 0.5 |

Every size and finger count is a named constant at the top of the script. A finger is W divided by the finger
count, so a new width is a one-line edit. The pairs need a finger count that is a multiple of 4, and the
P tail and the Ik source must keep one gate length and one finger width, because they share a row.

## Matching

Each pair is ABBA in units of two fingers that share a drain, so a row reads S dA S dB S dB S dA S. The row ends
on the source, which lets the dummy at each end tie its gate and both sides to the source (PS for the P pair,
S for the N pair). LVS drops these dummies because all their terminals are shorted.

The diode array has 4 columns of fingers and 8 rows. In each row the fingers come in two islands of two, and
the fingers of an island share their drain column (S), which is also their gate. The lower four rows are set by
a table in the script, and the upper four are its point mirror, so the two fingers of every unit sit
point-symmetric about the array's centre. That centres unit 0 and unit 1 as well as the larger segments.

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 8 (top) | U9 | U3 | U2 | U8 |
| 7 | U11 | U5 | U4 | U10 |
| 6 | U13 | U7 | U6 | U12 |
| 5 | U15 | U1 | U0 | U14 |
| 4 | U14 | U0 | U1 | U15 |
| 3 | U12 | U6 | U7 | U13 |
| 2 | U10 | U4 | U5 | U11 |
| 1 (bottom) | U8 | U2 | U3 | U9 |

A row of dummy natives lies above and below the array, and a dummy finger at each end of every row. Every
terminal of a dummy is tied to VSS through li to the p-tap ring. A p-tap column runs through the middle of the
array, between the two islands of each row. Without it the middle of each island would be more than 15 um
from a p-tap, which Magic's latch-up rule refuses.

The script computes each segment's centroid from the gate centres of the fingers it draws and prints it. The
run of `python3 layout/rutlev_input.py` gave the array's centre at (31.365, 29.420) um and these offsets from it.

| Segment | Units | Fingers | dx (um) | dy (um) |
|---|---|---|---|---|
| unit 0 | 1 | 2 | 0.000 | 0.000 |
| TRIM0 | 1 | 2 | 0.000 | 0.000 |
| TRIM1 | 2 | 4 | 0.000 | 0.000 |
| TRIM2 | 4 | 8 | 0.000 | 0.000 |
| TRIM3 | 8 | 16 | 0.000 | 0.000 |

## Wiring

Each diode finger's source column rises in met1 to its own met2 track in the channel above its row, with four
tracks for the four fingers of a row. The track runs sideways to a met3 riser, one for each unit, which drops
straight onto that unit's switch drain below the array. S leaves the array on two met1 columns, one over the
shared drains of each island column, to a met2 track over the array's top ring. That track also takes the
Ik source's drains and the N pair's sources. T is a met2 track under the lower ring that joins the switch sources and the N tail's
drains. The trim gates and the always-on gate of XMS0 run on met2 tracks below it. VDD reaches that gate
through a met3 riser at the cell's left side.

The gates of a pair are strapped in li, the A fingers (INP) above the row and the B fingers (INM) below it.
Two met3 risers join the N pair's straps to the P pair's and carry on to the pins above the P pair.

## Pins

Every port is a met1 pin (68/16) with its label (68/5) in the top cell. VSS is the substrate.

| Pin | Edge | Net |
|---|---|---|
| VDD, VBP | top, over the P tail | n-well tap ring of the P tail, gate strap of XMPT and XMK |
| INP, INM | top, over the pairs | gate straps of both pairs |
| PD1, PD2, ND1, ND2 | right | pair drain tracks |
| VBN | left | gate strap of XMNT |
| TRIM0 to TRIM3 | left, bottom corner | switch gate tracks, staggered in two columns |
| VSS | bottom | lower p-tap ring |

## Checks

`signoff run signoff/rutlev_input.toml` ends in SIGNOFF PASS on the GDS from `make layout`. DRC finds
nothing in the kit's KLayout deck nor in Magic's full rules. Netgen matches 53 devices and 33 nets on each
side after the parallel fingers are merged and the shorted dummies dropped. It reports 9 symmetries, because
the units of one trim segment are wired alike and cannot be told apart by their connections. Magic's
extraction (capacitance only) puts 325 fF of wiring on the cell.

The same run simulates the openloop bench with this cell's extracted netlist and the other blocks as
schematic. At commit 089d7d3 the held gm ratio came to between 1.257 and 1.334 over the three corners, the
worst at slow_cold, against the specification's limit of 2.0. Mismatch is not simulated in that run. The
mismatch runs of the held ratio are in the crossings record.

Two planted faults cover the drawing. `tests/faults/layout_segment_slip.patch` straps the two fingers of unit 4
(TRIM2) to unit 8 (TRIM3) in the script, and LVS then fails. It is listed as a fault of
signoff/rutlev_input.toml. `tests/faults/unit0_switch_on_s.patch` moves XMS0's drain from U0 to S in the
schematic and in the script alike. After `make layout` on a patched copy, LVS still matches, so the fault
reaches the extracted netlist.
