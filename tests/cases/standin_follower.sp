* rutlev stand-in: an ideal follower with a fixed offset whose output stops short of each rail
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS {fo_rsupply}
BOUT OUT VSS V = min(max(v(INP, VSS) + {fo_offset}, {fo_low}), v(VDD, VSS) - {fo_high})
.ends rutlev
