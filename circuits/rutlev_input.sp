* rutlev_input: complementary input pairs with the trimmed native level shift
.subckt rutlev_input VDD VSS INP INM VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 ND1 ND2 PD1 PD2

* P pair and its 20 uA tail (two VBP units)
XMPT PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* bodies on PS so the pair turns off at VDD - |Vtp| without body effect
XMP1 PD1 INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 PD2 INM PS PS sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* N pair, sized for the P pair's flat gm
XMN1 ND1 INP S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMN2 ND2 INM S VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58

* standing current Ik = 40 uA into S (four VBP units)
* Ik at twice the pair current keeps the diode's Vgs step across the N transition small
XMK S VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* N tail, Itail + Ik = 60 uA (six VBN units)
XMNT T VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* level-shift diode: 16 native units from S, each two 1/8 fingers and a switch to T
* k = 1 + code units are on; 1/8 fingers leave codes above the typical one for ss with low R
XMD0A S S U0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0B S S U0 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 U0 VDD T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM0, one unit
XMD1A S S U1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1B S S U1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 U1 TRIM0 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM1, two units
XMD2A S S U2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2B S S U2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 U2 TRIM1 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3A S S U3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3B S S U3 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 U3 TRIM1 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM2, four units
XMD4A S S U4 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4B S S U4 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 U4 TRIM2 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD5A S S U5 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5B S S U5 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 U5 TRIM2 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD6A S S U6 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6B S S U6 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 U6 TRIM2 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD7A S S U7 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7B S S U7 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 U7 TRIM2 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM3, eight units
XMD8A S S U8 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8B S S U8 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 U8 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD9A S S U9 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9B S S U9 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 U9 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD10A S S U10 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10B S S U10 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 U10 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD11A S S U11 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11B S S U11 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 U11 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD12A S S U12 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12B S S U12 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 U12 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD13A S S U13 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13B S S U13 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13 U13 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD14A S S U14 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14B S S U14 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14 U14 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD15A S S U15 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15B S S U15 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15 U15 TRIM3 T VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rutlev_input
