* Rutlev Miller output stage

.subckt rutlev_out VDD VSS O1 VBP OUT

* driver, low Vdsat for the 0.2 V swing
XN1 OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* load, 11 VBP units
XP1 OUT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=176 l=2 ad=51.04 as=51.04 pd=352.58 ps=352.58

* nulling resistor and Miller capacitor
* Cc (0.73 pF typical) keeps the lowest UGB above 12 MHz with high passives and phase margin above 70 deg.
* Rz (about 4.3 kohm) is well above 1/gm of the driver, so the zero sits below the
* second pole and makes up the phase that the fold and mirror poles take.
XR1 O1 ZERO VSS sky130_fd_pr__res_high_po w=1 l=12
XC1 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* wire loads
Cw_o1 O1 VSS 10f
Cw_zero ZERO VSS 5f
Cw_out OUT VSS 20f

.ends rutlev_out
