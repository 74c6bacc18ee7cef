* rutlev: rail-to-rail-input buffer amplifier
.include rutlev_bias.sp
.include rutlev_input.sp
.include rutlev_sum.sp
.include rutlev_out.sp

.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
XBIAS VDD VSS EN VBN VBP VCN VCP ENB rutlev_bias
XIN VDD VSS INP INM VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 ND1 ND2 PD1 PD2 rutlev_input
XSUM VDD VSS ND1 ND2 PD1 PD2 VBN VCP VCN O1 rutlev_sum
XOUT VDD VSS O1 VBN EN ENB OUT rutlev_out
.ends rutlev
