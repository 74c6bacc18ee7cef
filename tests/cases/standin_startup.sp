* rutlev stand-in: bias lines that follow the supply up to their own levels through RC filters
.subckt rutlev VDD VSS INP INM OUT TRIM0 TRIM1 TRIM2 TRIM3 EN
RSUPPLY VDD VSS 16.5k
BOUT VSS OUT I = 100u * (v(INP) - v(INM))

* VBN and VCN from VSS
BVBN_TARGET VBN_TARGET VSS V = min(v(VDD, VSS), {su_vbn})
RVBN VBN_TARGET VBN {su_tau_vbn * 1e9}
CVBN VBN VSS 1n
BVCN_TARGET VCN_TARGET VSS V = min(v(VDD, VSS), {su_vcn})
RVCN VCN_TARGET VCN {su_tau_vcn * 1e9}
CVCN VCN VSS 1n

* VBP and VCP a filtered drop below VDD
BVBP_TARGET VBP_TARGET VSS V = min(v(VDD, VSS), {su_vbp})
RVBP VBP_TARGET VBP_DROP {su_tau_vbp * 1e9}
CVBP VBP_DROP VSS 1n
BVBP VBP VSS V = v(VDD, VSS) - v(VBP_DROP)
BVCP_TARGET VCP_TARGET VSS V = min(v(VDD, VSS), {su_vcp})
RVCP VCP_TARGET VCP_DROP {su_tau_vcp * 1e9}
CVCP VCP_DROP VSS 1n
BVCP VCP VSS V = v(VDD, VSS) - v(VCP_DROP)
.ends rutlev
