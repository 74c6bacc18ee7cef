* rutlev stand-in: a follower with a fixed offset plus a narrow offset peak at one input level
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k

* 25 uS into 2 pF is an 80 ns time constant, slow enough that a reading taken early keeps a tail
BOUT VSS OUT I = 25u * (v(INP) - v(INM)
+ + {fn_offset} + {fn_peak} * exp(-((v(INP, VSS) - {fn_peak_at}) / 0.03)^2))
.ends rutlev
