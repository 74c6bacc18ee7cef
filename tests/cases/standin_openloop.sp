* rutlev stand-in: two behavioural stages, gm and offset set against the common mode by the test's params
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS {ol_rsupply}
BMID MID VSS V = v(VDD, VSS) / 2
BCM CM VSS V = (v(INP, VSS) + v(INM, VSS)) / 2

* gm with three Gaussian bumps (negative for a dip), offset linear from 0.5 V to VDD - 0.5 V
BGM GM VSS V = {ol_gm} * (1 + {ol_bump1} * exp(-((v(CM) - {ol_bump1_at}) / {ol_width})^2)
+ + {ol_bump2} * exp(-((v(CM) - {ol_bump2_at}) / {ol_width})^2)
+ + {ol_bump3} * exp(-((v(CM) - {ol_bump3_at}) / {ol_width})^2))
BVOS VOS VSS V = {ol_vos_low} + ({ol_vos_high} - {ol_vos_low}) * (v(CM) - 0.5) / (v(VDD, VSS) - 1)

* first stage integrates on 1 pF, as the bench's gm reading assumes
BSTAGE1 MID N1 I = v(GM) * (v(INP) - v(INM) + v(VOS))
R1 N1 MID {ol_r1}
C1 N1 MID 1p

* second pole, then an ideal output
E2 N2 MID N1 MID 1
R2 N2 N3 1k
C2 N3 MID {1 / (6.283185307179586 * 1k * ol_pole2)}
EOUT OUT VSS N3 VSS 1
.ends rutlev
