* rutlev stand-in: a VCCS into its own output capacitance, its gm set by the input level against VDD/2
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k
BOUT VSS OUT I = (v(INP, VSS) < v(VDD, VSS) / 2 ? {kb_gm_low} : {kb_gm_high}) * (v(INP) - v(INM))
COUT OUT VSS {kb_cout}
.ends rutlev
