# rutlev_input layout

The input stage is drawn by one klayout.db script, `layout/rutlev_input.py` (`make layout`), which writes
build/gds/rutlev_input.gds. Every transistor is drawn as rows of fingers by one function, and every strap is
placed by explicit coordinates in the script. The cell measures 124.19 um by 76.99 um (9561 um², the figure
rutlev_input.area_um2 of the sign-off run below), with its lower left corner at the origin. Every transistor
is a 5 V part under HVI. The P tail's resistors and their two dummy strips are the kit's thin-oxide
n-diffusion resistor, so HVI stops below them.

![rutlev_input layout](rutlev_input_layout.png)

The picture is made by `make layout-picture` (layout/picture.py) with the kit's layer colours, with HVI, the
implants and the cuts hidden.

## Floorplan

The native diode array sits at the lower left, with the 16 unit switches below it in one p-tap ring. A column
on the right of the array holds, from the top, the N pair, the P pair in its own n-well on PS, and the N tail
XMNT in one row with its diode XMNTD. The rings of that column share the array's right ring as their left
side. Above the array and the N pair runs the top row, one n-well on VDD with the Ik source XMK, the N tail's
feed XMNTR, and the P tail XMPT in one row with its diode XMPTR, left to right. The N tail's row is longer
than the pairs, and the P tail's feed XMPTN sits in the corner this leaves right of the P pair, in a small
p-tap ring that stands on the N tail's ring. The seven resistor strips lie across the width above the top
row, in their own p-tap ring.

Where a p-tap ring faces an n-well, the well edge stands 0.2 um from the p-tap, so the n-tap is 0.8 um from
it (Magic asks for 0.76 um).

| Device | Drawn as | Finger (W x L, um) |
|---|---|---|
| XMP1, XMP2 | 4 fingers each, ABBA, a dummy at each end | 9.75 x 2.5 |
| XMN1, XMN2 | 4 fingers each, ABBA, a dummy at each end | 3.55 x 2.75 |
| XMK (Ik source) | 14 fingers in the top row, gates on VBP | 10 x 4 |
| XMNTR (N tail feed) | 2 fingers beside XMK, sharing its VBP strap, drain in the middle | 8 x 2 |
| XMPT (P tail) | 8 fingers in the P tail row, gates on VBPT, sources on PTS | 8 x 2 |
| XMPTR (P tail diode) | 2 fingers in the middle of the P tail row, sharing their source PTRS, drains tied to the VBPT strap | 8 x 2 |
| XMPTN (P tail feed) | 1 finger in its own p-tap ring | 3 x 2 |
| XMNT (N tail) | 12 fingers in the N tail row, gates on VBNT | 24 x 2 |
| XMNTD (N tail diode) | 2 fingers in the N tail row, each a quarter of the way in from its end, drains tied to the VBNT strap | 24 x 2 |
| XRPT, XRPTA to XRPTD | one straight strip each, with a dummy strip at either side | 1 x 93 |
| XMD0A to XMD15B | 32 native fingers in a 4 x 8 array, 28 dummies around it | 1 x 9 |
| XMS0 to XMS15 | 8 islands of two switches that share a T column | 4 x 0.5 |

Every size and finger count is a named constant at the top of the script, and the script stops if a
finger width falls off the 5 nm grid. The pairs need a finger count that is a multiple of 4. The order of
each tail row is a string there too, and the script stops if it does not match the finger counts or if a tail
and its reference differ in finger width or length. The devices of the top row share their top edge, so that
their gate straps line up.

## Input pairs

Each pair is ABBA in units of two fingers that share a drain, so a row reads S dA S dB S dB S dA S. The row ends
on the source, which lets the dummy at each end tie its gate and both sides to the source (PS for the P pair,
S for the N pair). LVS drops these dummies because all their terminals are shorted.

Four fingers a device is the fewest that ABBA with shared drains allows. With shared drains the drain area
is the same for any even count (W times 0.275 um), but four fingers give each device only two drain columns,
so the drain's perimeter and its metal are the least. Magic's extraction at commit 7cc7554 gives each
P device 10.7 um² and 41.2 um of drain, against the schematic's 11.31 um² and 78.58 um. Four fingers also keep
both rows near 31 um (P pair) and 34 um (N pair) long, so the two pairs stack in one column. The drain tracks
sit inside the rings, the A drain above its row and the B drain below it. The source tracks run outside the
rings, in the gap between n-tap and p-tap, which keeps them 0.86 um from the drain tracks.

The drain nets carry this much wiring capacitance in the sign-off run below (Magic, capacitance only,
extracted layout). Most of it is coupling to the pair's own gate net (1.5 fF to 3.2 fF, INP to the A drain
and INM to the B drain) and to its source net, which for the P pair includes its n-well. The drain tracks run
on to pins at the cell's right edge, past the end of the N tail's row, and that stretch adds about 1.7 fF to
each net against the sign-off run of commit 7cc7554. ND1 also couples 2.2 fF to S, whose 1 um track runs just
above the N pair's ring.

| Net | Wiring |
|---|---|
| ND1 | 7.26 fF |
| ND2 | 5.82 fF |
| PD1 | 9.79 fF |
| PD2 | 8.74 fF |

## Tails and their references

Each tail shares one row with its reference, which copies it finger for finger. Tail and reference fingers
have the same width and length, so the ratio is set by the finger count alone (12 to 2 for the N tail, 8 to 2
for the P tail). The two devices of a row have no source or drain net in common, so each run of fingers of
one device is an island of its own diffusion, 0.3 um from the next. The order of the fingers reads the same
from either end, which puts the reference's centroid on the tail's. In the table, T is a tail finger, R a
reference finger, d a dummy and a slash a break in the diffusion.

| Row | Fingers, left to right | Length |
|---|---|---|
| N tail (XMNT, XMNTD) | d T T T / d R d / T T T T T T / d R d / T T T d | 54.95 um |
| P tail (XMPT, XMPTR) | d T T T T / d R R d / T T T T d | 37.95 um |

The dummy at each end of a row is tied to the source beside it (VSS or PTS). Each reference island also has a
dummy at either end, tied to the column beside it, because a finger's threshold and mobility depend on how
far its gate stands from the ends of its diffusion, and the kit's models carry these stress terms. A lone
reference finger would have both ends 0.55 um from its gate, nearer than almost every tail finger. With the
dummies, each of the N tail's reference fingers has 3.1 um on either side, within the spread of the tail fingers. Magic
extracts no SA or SB, so the simulations here see none of this. LVS drops every dummy, because its gate,
source and drain are on one net.

The P tail's two reference fingers share their source column (PTRS) in the middle of the row, and their
dummies are on VBPT, so the whole gate strap is li. Each N tail reference finger has a dummy on VSS beside it, whose
gate pad sits on the same top edge, and the VBNT strap crosses it in met1.

The script computes each reference's centroid from the gate centres of the fingers it draws, and that of the
replica resistor string from the strips' centres, and prints the offset from the device each one copies. The
run of `make layout` at commit a8237ca gave these.

| Reference | Device | dx (um) | dy (um) |
|---|---|---|---|
| XMNTD | XMNT | 0.000 | 0.000 |
| XMPTR | XMPT | 0.000 | 0.000 |
| XRPTA to XRPTD | XRPT | 0.000 | 0.000 |

## Tail resistors

XRPT and the replica string XRPTA to XRPTD are sky130_fd_pr__res_generic_nd, the thin-oxide n-diffusion
resistor. Magic's technology file makes this device's body from the resistor marker DIFFRES (65/13) where
NSDM (93/44) covers it and HVI (75/20) does not, so the marker must lie exactly over the diffusion. Under HVI
the same shapes read as the thick-oxide sky130_fd_pr__res_generic_nd__hv, which would fail LVS. KLayout's DRC
deck loads 65/13 as diff_rs, and its LVS deck takes diffusion under it out of the source and drain regions.
Each strip is drawn as follows.

| Layer | GDS | Drawn |
|---|---|---|
| diff | 65/20 | 94.1 um by 1 um, the body and a 0.55 um contacted end on either side |
| resistor marker | 65/13 | exactly over the body, 93 um by 1 um |
| nsdm | 93/44 | one shape over all seven strips, 0.16 um past the diffusion |
| licon, li, mcon, met1 | | one contact column in each end, as a source column |
| hvi | 75/20 | none, HVI ends 1.26 um below the lowest strip |

Magic extracts each strip as one device, `sky130_fd_pr__res_generic_nd w=1 l=93`, with its body on VSS. The
strips lie side by side, from the bottom a dummy, XRPTA, XRPTB, XRPT, XRPTC, XRPTD and a dummy. XRPT sits in
the middle, so the replica string's centroid falls on it. Each strip sits 1 um left of the one below, so that
no strip's end lies over another's. The steps are equal, so they move the replica string's centroid exactly
as far as XRPT. Every end can then leave straight up or down in met1 or met2 over the other strips' bodies.

XRPTA and XRPTB meet in met1 at their right ends (PTR1), XRPTB and XRPTC at their left ends over XRPT (PTR2),
and XRPTC and XRPTD at their right ends (PTR3). PTS drops in met2 from XRPT's right end onto a track over the
P tail's gate pads, and PTRS from XRPTD's left end onto a track along the top edge of the top row. XRPTA's VDD
end lies on the VDD riser (see Wiring), and XRPT's VDD end joins that riser in met1 on the top row's n-tap
ring. The dummies tie both ends in li to the resistors' ring, and LVS drops them as shorted devices.

## Diode array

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
run of `make layout` at commit 7cc7554 gave the array's centre at (34.365, 30.990) um and these offsets from
it.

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
shared drains of each island column, to a met2 track in the gap above the array's top ring. That track also
takes the Ik source's drains and the N pair's sources, and it is 1 um wide because it carries Ik. T is a
1 um met2 track under the band's lower ring that joins the switch sources to the N tail's drains in the right
column. The trim gates and the always-on gate of XMS0 run on met2 tracks below it. VDD reaches that gate
through a met3 riser at the cell's left side, from the left end of the VDD rail.

Every supply and source current runs in metal to its pin. A long run of li1 would drop enough to shift a
source by millivolts, and the capacitance-only extraction would not show it. The VDD sources of XMK and XMNTR
are joined by a 2 um met2 rail along the middle of their row, which rises to the VDD pin in a 1 um met1 riser.
The sources of XMNT and XMNTD meet a 2 um met2 rail below T, which drops to the VSS pin from its middle, so
every tail finger and the diode see the same metal to the pin. XMPTN's source joins that rail near its right
end through a met3 riser. Only the body ties still run in li through the tap rings, and they carry no current.

The P tail's drains are joined in met2 along the middle of its row and drop in met3 onto the P pair's source
track. VBNT leaves XMNTR's drain on a met3 riser in the right column, which comes down into the N tail's row
and crosses in met2 to XMNTD's two drains. The riser leaves XMNTR's drain near the top of the row, clear of the VDD rail
that joins XMNTR's two sources. XMPTN's drain sits right under a gate of the P tail, and VBPT rises
from it in met3 and crosses in met2 to XMPTR's two drains. Each feed thus lands on its diode's drain in metal,
and the li gate strap, which the diode ties to its drain, carries no current. A feed landing on the strap
would leave the tail's gates apart from the diode's by the drop along the li.

The gates of a pair are strapped in li, the A fingers (INP) above the row and the B fingers (INM) below it.
Two met3 risers join the P pair's straps to the N pair's and carry on over the top row and the resistors to
the pins.

## Pins

Every port is a met1 pin (68/16) with its label (68/5) in the top cell. VSS is the substrate.

| Pin | Edge | Net |
|---|---|---|
| VDD | top left | VDD rail of XMK and XMNTR, VDD ends of XRPTA and XRPT, the top row's n-tap ring |
| VBP | top left | gate strap of XMK and XMNTR |
| INP, INM | top, over the pairs | gate straps of both pairs |
| ND1, ND2, PD1, PD2 | right | pair drain tracks |
| VBN | right, beside PD2 | gate of XMPTN |
| TRIM0 to TRIM3 | left, bottom corner | switch gate tracks, staggered in two columns |
| VSS | bottom, under the middle of the N tail | VSS rail of XMNT, XMNTD and XMPTN, the N tail's p-tap ring |

## Checks

`signoff run signoff/rutlev_input.toml` at commit a8237ca (`make signoff`) ends in SIGNOFF PASS on the GDS
from `make layout`. DRC finds nothing in the kit's KLayout deck nor in Magic's full rules. LVS matches the
schematic's 64 devices and 14 ports, and Netgen's log counts 59 devices and 37 nets on each side after the
parallel fingers and the four series strips XRPTA to XRPTD are merged and the shorted dummies dropped. It
reports 9 symmetries, because the units of one trim segment are wired alike and cannot be told apart by their
connections. Magic's extraction (capacitance only) puts 740 fF of wiring on the cell. Because Netgen merges
XRPTA to XRPTD before it matches, the nodes between them (PTR1 to PTR3) keep layout names in the extracted
netlist.

The same run simulates the openloop bench with this cell's extracted netlist and the other blocks as
schematic. Mismatch is not simulated in that run.

| Corner | Code held | gm max/min |
|---|---|---|
| tt | 6 | 1.129 |
| slow_cold | 8 | 1.209 |
| fast_hot | 5 | 1.165 |

The worst, 1.209 at slow_cold, is within the specification's limit of 2.0.

Two planted faults cover the drawing. `tests/faults/layout_segment_slip.patch` straps the two fingers of unit 4
(TRIM2) to unit 8 (TRIM3) in the script, and LVS then fails. It is listed as a fault of
signoff/rutlev_input.toml, and the run above caught it. `tests/faults/unit0_switch_on_s.patch` moves XMS0's
drain from U0 to S in the schematic and in the script alike. After `make layout` on a patched copy of the
tree at the first drawing of the matched tails (before the N tail's diode went to two fingers), DRC and LVS
passed and the extracted netlist had XMS0 between T and S, so the fault reaches the extracted netlist. The
sign-off run of commit a8237ca catches it in the gm ratio at tt.
