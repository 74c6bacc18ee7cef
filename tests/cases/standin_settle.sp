* rutlev stand-in: a VCCS into the load, its gm set by direction and by level against VDD/2
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k

* one gm for each of the four steps, so every step has its own time constant
BOUT VSS OUT I = (v(INP, VSS) < v(VDD, VSS) / 2
+ ? (v(INP) > v(INM) ? {st_gm_low_rise} : {st_gm_low_fall})
+ : (v(INP) > v(INM) ? {st_gm_high_rise} : {st_gm_high_fall})) * (v(INP) - v(INM))
.ends rutlev
