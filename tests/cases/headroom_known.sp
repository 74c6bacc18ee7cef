* headroom sign case: an NMOS in saturation and a PMOS in triode, each also with drain and source swapped
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
XN OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XNS VSS INP OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XP INM TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XPS VDD TRIM0 INM VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends rutlev
