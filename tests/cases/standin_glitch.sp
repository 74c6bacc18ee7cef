* rutlev stand-in: a VCCS into the load, with a capacitor from each trim pin to OUT
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k
BOUT VSS OUT I = {tg_gm} * (v(INP) - v(INM))
C0 TRIM0 OUT {tg_c0}
C1 TRIM1 OUT {tg_c1}
C2 TRIM2 OUT {tg_c2}
C3 TRIM3 OUT {tg_c3}
.ends rutlev
