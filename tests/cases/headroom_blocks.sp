* headroom reader case: a nested block, a continued line, comments, passives and a dummy
.subckt inner A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 $ inner device
XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=10
.ends inner

.subckt block VDD VSS IN OUT
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5
+ w=4 l=2
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8
XI1 OUT MID VSS inner
C1 OUT VSS 1f
.ends block
