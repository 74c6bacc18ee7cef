* Rutlev bias: beta multiplier with cascode legs, start-up and the EN power-down

.subckt rutlev_bias VDD VSS EN VBN VBP VCN VCP ENB

* EN, a 3.3 V CMOS input: one inverter gives ENB for the NMOS clamps here and in rutlev_out
XENP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamps while EN is low: P lines to VDD, N lines to VSS, so every mirror of the macro is off.
* They only hold lines that are already leaving their running levels, so minimum devices do.
XKBP VBP EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPC PCASCODE EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCP VCP EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBN VBN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCN VCN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core
XP1 PMID VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 5 % wider than XP2, so a VBN unit also carries 10 uA
XP1C VBN PCASCODE PMID VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds XP1 at VDD - 0.4 V
XP2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VBP diode, half unit
XN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ VBN diode, half unit
XN2 PCASCODE VBN DEGEN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4x XN1
* n-diffusion (+0.14 %/K) in place of high_po poly (+0.05 %/K): the overdrives then rise less with
* temperature, which holds the drift of N_zero - P_full with a held code within 0.5 mV/K at ss, tt and ff
XR1 DEGEN VSS VSS sky130_fd_pr__res_generic_nd w=1 l=175.5 $ 10 uA per unit at tt

* cascode gate
* RC drops PCASCODE below VBP, so XP1 and XP3 sit at VDD - 0.4 V. Without
* these cascodes the core follows the supply, and VCN and VCP drift through the end of a slow ramp.
XRCA VBP PCASCODE1 VSS sky130_fd_pr__res_high_po w=0.69 l=57
XRCB PCASCODE1 PCASCODE2 VSS sky130_fd_pr__res_high_po w=0.69 l=57
XRCC PCASCODE2 PCASCODE VSS sky130_fd_pr__res_high_po w=0.69 l=57

* VCN leg
XP3 PLEG VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.6 uA
XP3C VCN PCASCODE PLEG VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 VCN VCN NDROP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCN diode
XR2A NDROP1 NDROP2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5 $ mirror drains near 0.52 V
XR2B NDROP2 NDROP3 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5
XR2C NDROP3 NDROP4 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5
XR2D NDROP4 NDROP5 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5
XR2E NDROP5 NDROP6 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5
XR2F NDROP6 NDROP7 VSS sky130_fd_pr__res_high_po w=0.69 l=65.5
XR2G NDROP7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=65.5

* VCP leg
XN4 NLEG VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2.3 uA
XN4C VCP VCN NLEG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 VCP VCP PDROP1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VCP diode
XR3A VDD PDROP10 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5 $ source drains near VDD - 0.7 V
XR3B PDROP10 PDROP9 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3C PDROP9 PDROP8 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3D PDROP8 PDROP7 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3E PDROP7 PDROP6 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3F PDROP6 PDROP5 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3G PDROP5 PDROP4 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3H PDROP4 PDROP3 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3I PDROP3 PDROP2 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
XR3J PDROP2 PDROP1 VSS sky130_fd_pr__res_high_po w=0.69 l=72.5

* start-up
XS1 SENSE VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 SENSE VBN PULLUP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak
XS3 PULLUP VBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak
XSU VBP SENSE INJ VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector
* With VBN clamped the sense node sits at VDD, so the injector would drive about 200 uA from the
* clamped VBP into the clamped VBN. This switch opens it while EN is low; on EN rising the bias
* starts from zero current and the injector fires again.
XSUE INJ EN VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode line bypass
* An output step kicks PCASCODE, VCP and VCN through the cascodes' gate capacitance, and their 2.3 uA and 2.6 uA legs
* took 125 ns to restore them, leaving a 0.3 mV settling tail. Larger caps slow the start-up.
XCVCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCVCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCPC PCASCODE VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads
Cw_vbp VBP VSS 40f
Cw_vbn VBN VSS 30f
Cw_vcn VCN VSS 20f
Cw_vcp VCP VSS 20f
Cw_en EN VSS 10f
Cw_enb ENB VSS 30f

.ends
