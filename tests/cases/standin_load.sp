* rutlev stand-in: a first stage on 1 pF, then a VCCS with its own output resistance, so the load sets the second pole
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k
BMID MID VSS V = v(VDD, VSS) / 2
BSTAGE1 MID N1 I = {ld_gm} * (v(INP) - v(INM))
R1 N1 MID 1.6e8
C1 N1 MID 1p
BSTAGE2 MID OUT I = {ld_gm2} * v(N1, MID)
RO OUT MID {ld_ro}
.ends rutlev
