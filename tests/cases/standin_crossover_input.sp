* rutlev_input stand-in: logistic pair gm against the common mode, N pair edge moved by the trim code
.subckt rutlev_input VDD VSS INP INM VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 ND1 ND2 PD1 PD2
BCODE CODE VSS V = (v(TRIM0, VSS) + 2 * v(TRIM1, VSS) + 4 * v(TRIM2, VSS) + 8 * v(TRIM3, VSS)) / v(VDD, VSS)
BCM CM VSS V = (v(INP, VSS) + v(INM, VSS)) / 2

* S and T for the width split, a third and a sixth of the common mode
BS S VSS V = v(CM) / 3
BT T VSS V = v(CM) / 6
BGMN GMN VSS V = {xo_gm_n} / (1 + exp(-(v(CM) - {xo_n_at} - {xo_n_step} * v(CODE)) / {xo_width}))
BGMP GMP VSS V = {xo_gm_p} / (1 + exp((v(CM) - {xo_p_at}) / {xo_width}))

* 10 uA a side, split by the differential input
BND1 ND1 VSS I = 10u + v(GMN) * v(INP, INM) / 2
BND2 ND2 VSS I = 10u - v(GMN) * v(INP, INM) / 2
BPD1 VDD PD1 I = 10u - v(GMP) * v(INP, INM) / 2
BPD2 VDD PD2 I = 10u + v(GMP) * v(INP, INM) / 2
.ends rutlev_input
