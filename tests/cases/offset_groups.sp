* offset groups: a cut-down rutlev with source resistors, fingers named as Magic names them
.subckt rutlev_input VDD VSS INP INM VBN VBP ND1 ND2 PD1 PD2
X0 PD1 INP ps ps sky130_fd_pr__pfet_g5v0d10v5 ad=1.1 pd=4.55 as=1.1 ps=4.55 w=4 l=1
X1 ps inm PD2 ps sky130_fd_pr__pfet_g5v0d10v5 ad=1.1 pd=4.55 as=1.1 ps=4.55 w=4 l=1
X2 ND1 INP s VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.18 as=0.45 ps=2.18 w=1.625 l=1
X3 s INM ND2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.45 pd=2.18 as=0.45 ps=2.18 w=1.625 l=1
X4 ps VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.2 pd=8.55 as=2.2 ps=8.55 w=8 l=2
X5 s s u0 VSS sky130_fd_pr__nfet_05v0_nvt ad=0.28 pd=1.55 as=0.55 ps=3.1 w=1 l=8
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt ad=0.55 pd=3.1 as=0 ps=0 w=1 l=8
C0 INP VSS 1f
.ends rutlev_input

.subckt rutlev_sum VDD VSS ND1 ND2 PD1 PD2 VBP VCP VCN O1
* sources, one resistor and two in series
XP1 ND1 VBP SP1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRP1 VDD SP1 VSS sky130_fd_pr__res_high_po w=1 l=10
XP2 ND2 VBP SP2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRP2A VDD MID2 VSS sky130_fd_pr__res_high_po w=1 l=5
XRP2B MID2 SP2 VSS sky130_fd_pr__res_high_po w=1 l=5
Cw_mid2 MID2 VSS 2f

* cascodes, and a bleed on PD1 that is no source resistor
XP3 O1 VCP ND1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3 O1 VCN PD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB PD1 VSS VSS sky130_fd_pr__res_high_po w=1 l=40 $ bleed

* mirror with degeneration; the resistor of XN2 leads to a node that another transistor holds
XN1 PD1 MIRROR SN1 VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRN1 SN1 VSS VSS sky130_fd_pr__res_high_po w = 1 l = 8
XN2 PD2 MIRROR SN2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRN2 SN2 TAP VSS sky130_fd_pr__res_high_po w=1 l=8
XNT TAP VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT TAP VSS VSS sky130_fd_pr__res_high_po w=1 l=8
XC1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends rutlev_sum

.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
XIN VDD VSS INP INM VBN VBP ND1 ND2 PD1 PD2 rutlev_input
XSUM VDD VSS ND1 ND2 PD1 PD2 VBP VCP VCN O1 rutlev_sum
RLOAD O1 OUT 1k
.ends rutlev
