* headroom reader case: the parent of the blocks in headroom_blocks.sp
.include headroom_blocks.sp

.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
XB VDD VSS INP NET block
XN2 OUT NET VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8
XC1 NET VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends rutlev
