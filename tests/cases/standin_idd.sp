* rutlev stand-in: a follower whose supply current peaks at one input level
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
BSUPPLY VDD VSS I = {id_base} + {id_peak} * exp(-((v(INP, VSS) - {id_peak_at}) / 0.2)^2)
BOUT VSS OUT I = 100u * (v(INP) - v(INM))
.ends rutlev
