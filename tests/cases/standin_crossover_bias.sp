* rutlev_bias stand-in: fixed bias lines at their running levels
.subckt rutlev_bias VDD VSS EN VBN VBP VCN VCP ENB
RSUPPLY VDD VSS 33k
BVBN VBN VSS V = 1.0
BVBP VBP VSS V = v(VDD, VSS) - 1.26
BVCN VCN VSS V = 1.45
BVCP VCP VSS V = v(VDD, VSS) - 1.6
.ends rutlev_bias
