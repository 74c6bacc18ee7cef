* rutlev stand-in: a dead buffer, output held at VSS while the supply draws 200 uA
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k
ROUT OUT VSS 1k

* Leak a little of the input to OUT. An exactly zero AC output stops the trim's vdb() with an error.
RLEAK INP OUT 1T
.ends rutlev
