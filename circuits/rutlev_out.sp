* Rutlev Miller output stage

.subckt rutlev_out VDD VSS O1 VBN EN ENB OUT

* off state: driver and load both off, so OUT is high impedance; the Rz switch lets Cc float
XKO1 O1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBO VBO EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the widest device's gate

* driver, low Vdsat for the 0.2 V swing
XN1 OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* load, 2.64 times its gate diode, about 90 uA
* The load has its own gate at about half the VBP overdrive, so that it stays saturated with OUT
* at VDD - 0.25 V at fast_hot. 90 uA in place of 124 uA costs about 4 deg of phase margin.
* W 264 in place of 396: the load's drain junction and overlap were most of the 0.33 pF that a
* disabled OUT showed at VDD - 0.1 V. L stays 1, because at 0.5 the load's current rose by 60 uA at OUT = 0.3 V.
XP1 OUT VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=264 l=1 ad=76.56 as=76.56 pd=528.58 ps=528.58
XP2 VBO VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XN2 VBO VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 30 uA
* OUT reaches VBO through the load's gate-drain capacitance. Three VBN units in the diode and a MIM
* to VDD hold VBO, so the load stays a current source through the unity-gain frequency. With one unit
* the model's largest UGB error rose to 11.5 % at ss_low_passives.
XCVBO VBO VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* nulling resistor and Miller capacitor
* Cc (0.73 pF typical) keeps the lowest UGB above 15 MHz with high passives and phase margin above 65 deg.
* Rz (about 4.3 kohm) is well above 1/gm of the driver, so the zero sits below the
* second pole and makes up the phase that the fold and mirror poles take.
XR1 O1 RZ VSS sky130_fd_pr__res_high_po w=1 l=12
* Rz's switch, on Cc's side so that only its drain is left on Cc while EN is low.
XSZ ZERO EN RZ VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* overload clamp
* With the input past VSS, O1 would rise to VDD and Cc would have to be discharged before OUT can move.
* The clamp catches O1 about 0.4 V above its running level (1.37 V at slow_cold) and sinks the summing
* stage's current. In normal operation it carries only subthreshold current, which costs 1 to 3.5 dB of dc
* gain, and with EN low it is off because O1 is at VSS.
* Its well is on VBO rather than VDD, which lowers the catch by about 0.17 V through the smaller body effect.
* At L 0.5 the subthreshold current at O1's running level cost 11 to 16 dB of dc gain at fast_hot, and at
* L 1 the catch was too high for slow_cold. More width only adds capacitance on O1.
XCLAMP VSS VSS O1 VBO sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.7 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire loads
Cw_o1 O1 VSS 10f
Cw_zero ZERO VSS 5f
Cw_out OUT VSS 20f
Cw_vbo VBO VSS 10f

.ends rutlev_out
