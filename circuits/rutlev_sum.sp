* Rutlev folded-cascode summing stage

.subckt rutlev_sum VDD VSS ND1 ND2 PD1 PD2 VBP VCP VCN O1

* top sources, 25 uA each
XP1 ND1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 ND2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascodes
* O1 is on the ND1/PD1 side, so it falls as INP rises and the inverting output follows INP.
XP3 O1 VCP ND1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP4 MIRROR VCP ND2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS cascodes
XN3 O1 VCN PD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4 MIRROR VCN PD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wide-swing mirror, input on the ND2/PD2 side
XN1 PD1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2 PD2 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads
Cw_nd1 ND1 VSS 10f
Cw_nd2 ND2 VSS 10f
Cw_pd1 PD1 VSS 10f
Cw_pd2 PD2 VSS 10f
Cw_mirror MIRROR VSS 8f
Cw_o1 O1 VSS 15f

.ends rutlev_sum
