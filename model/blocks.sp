* rutlev model: block sweeps for the fit (input pairs at every code, summing and output stages)

* The cells come from the netlist that the caller includes. Each pair's drains reach the summing
* stage through 0 V sources, so the pair currents are read with the next stage as the load.
.param delta=2m large=0.8
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0

* The bias block's start-up loop sends every DC sweep point into gmin stepping, so the sweeps
* run with its outputs held at their operating point and the block itself unpowered.
VSUPPLYB vddb 0 dc {vdd}
XB vddb 0 vbn_core vbp_core vcn_core vcp_core rutlev_bias
RBN vbn_core vbn 1
RBP vbp_core vbp 1
RCN vcn_core vcn 1
RCP vcp_core vcp 1
VBN vbn_held 0 dc 0
VBP vbp_held 0 dc 0
VCN vcn_held 0 dc 0
VCP vcp_held 0 dc 0
RBNH vbn_held vbn 1e12
RBPH vbp_held vbp 1e12
RCNH vcn_held vcn 1e12
RCPH vcp_held vcp 1e12

VCM cm 0 dc {vdd/2}
VDIFF diff 0 dc 0 ac 0
EP inp cm diff 0 0.5
EN inm cm diff 0 -0.5
XI vdd 0 inp inm vbn vbp trim0 trim1 trim2 trim3 nd1i nd2i pd1i pd2i rutlev_input
VND1 nd1 nd1i dc 0
VND2 nd2 nd2i dc 0
VPD1 pd1i pd1 dc 0
VPD2 pd2i pd2 dc 0
XS vdd 0 nd1 nd2 pd1 pd2 vbp vcp vcn o1 rutlev_sum
XO vdd 0 o1 vbp out rutlev_out
CL out 0 2p

* DC servo: a current into O1 holds OUT at mid-supply, open above a microhertz
BERR err 0 V = v(out) - 0.5 * v(vdd)
RSERVO err slow 1e9
CSERVO slow 0 1
GSERVO 0 o1 slow 0 0.1
IINJECT 0 o1 dc 0 ac 0
* O1 is held here for the pair sweeps
VO1 o1_held 0 dc 0
RO1 o1_held o1 1e12

* output stage alone: OUT held for its gm, then free for its swing
VSUPPLYO vddo 0 dc {vdd}
VO1B o1b 0 dc 0 ac 0
VOUTB outb 0 dc {vdd/2}
XOB vddo 0 o1b vbp outb rutlev_out
VO1S o1s 0 dc 0
XOS vddo 0 o1s vbp outs rutlev_out
CLS outs 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* A unit whose switch is off leaves its diode node floating, and such points converge only by
* gmin stepping. Ten iterations before it starts keep a sweep at a few seconds.
option itl2=10

* operating point of the whole chain at mid-supply
op
let bl_x = v(vdd)
set bl_vdd = $&bl_x
let bl_x = v(out) - v(vdd) / 2
if abs(bl_x) > 1e-3
  echo "blocks: the servo left OUT $&bl_x V from mid-supply"
  quit 1
end
let bl_x = -i(vsupply)
echo "idd_a = $&bl_x"
let bl_x = v(o1)
set bl_o1 = $&bl_x
echo "o1_v = $bl_o1"
let bl_x = v(vbn)
set bl_bn = $&bl_x
let bl_x = v(vbp)
set bl_bp = $&bl_x
let bl_x = v(vcn)
set bl_cn = $&bl_x
let bl_x = v(vcp)
set bl_cp = $&bl_x

* transimpedance from O1 to OUT, and the output stage's gm
alter iinject ac = 1
alter vo1b dc = $bl_o1
alter vo1b ac = 1
ac dec 20 1 1e9
wrdata transimpedance.dat v(out) i(voutb)
destroy all
alter iinject ac = 0
alter vo1b ac = 0

* the bias held, O1 held at its operating point
alter vbn dc = $bl_bn
alter vbp dc = $bl_bp
alter vcn dc = $bl_cn
alter vcp dc = $bl_cp
alter rbnh r = 1e-3
alter rbph r = 1e-3
alter rcnh r = 1e-3
alter rcph r = 1e-3
alter rbn r = 1e12
alter rbp r = 1e12
alter rcn r = 1e12
alter rcp r = 1e12
alter vsupplyb dc = 0
alter vo1 dc = $bl_o1
alter ro1 r = 1e-3
alter gservo gain = 0
op
let bl_x = abs(v(vbn) - $bl_bn) + abs(v(vbp) - $bl_bp) + abs(v(vcn) - $bl_cn) + abs(v(vcp) - $bl_cp)
if bl_x > 1e-6
  echo "blocks: the held bias moved by $&bl_x V"
  quit 1
end
let bl_x = v(out) - v(vdd) / 2
echo "held_out_error_v = $&bl_x"

* output stage transfer for the swing
let bl_x = $bl_vdd * (1 + 1e-6)
dc vo1s 0 $&bl_x 5m
wrdata swing.dat v(outs)
destroy all

* pair currents against input level at +2 mV and -2 mV, for every code
let bl_x = $bl_vdd / 66
set bl_step = $&bl_x
let bl_x = $bl_vdd * (1 + 1e-6)
set bl_stop = $&bl_x
foreach bl_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bl_b0 = $bl_vdd * ($bl_code - 2 * floor($bl_code / 2))
  let bl_b1 = $bl_vdd * (floor($bl_code / 2) - 2 * floor($bl_code / 4))
  let bl_b2 = $bl_vdd * (floor($bl_code / 4) - 2 * floor($bl_code / 8))
  let bl_b3 = $bl_vdd * floor($bl_code / 8)
  alter vtrim0 dc = $&bl_b0
  alter vtrim1 dc = $&bl_b1
  alter vtrim2 dc = $&bl_b2
  alter vtrim3 dc = $&bl_b3
  alter vdiff dc = 2m
  dc vcm 0 $bl_stop $bl_step
  wrdata pairs_{$bl_code}_plus.dat i(vnd1) i(vnd2) i(vpd1) i(vpd2)
  destroy all
  alter vdiff dc = -2m
  dc vcm 0 $bl_stop $bl_step
  wrdata pairs_{$bl_code}_minus.dat i(vnd1) i(vnd2) i(vpd1) i(vpd2)
  destroy all
end
* tail currents at the top code: each pair fully steered where the other is off
let bl_x = $bl_vdd - 0.5
set bl_high = $&bl_x
foreach bl_level 0.5 $bl_high
  alter vcm dc = $bl_level
  foreach bl_sign 1 -1
    let bl_x = $bl_sign * 0.8
    alter vdiff dc = $&bl_x
    op
    let bl_n = i(vnd1) - i(vnd2)
    let bl_p = i(vpd1) - i(vpd2)
    echo "steered $bl_level $&bl_x $&bl_n $&bl_p"
  end
end
alter vdiff dc = 0

echo "blocks done"
.endc
.end
