* offset wrappers: three equal NMOS and a poly resistor, each read by its own current
.subckt cell VDD VSS G
XM1 D1 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 D2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D3 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 D4 VSS VSS sky130_fd_pr__res_high_po w=1 l=10
VM1 VDD D1 0
VM2 VDD D2 0
VM3 VDD D3 0
VM4 VDD D4 0
.ends cell
