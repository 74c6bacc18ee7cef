* rutlev model: pair currents against input level at every code, and the tail currents

* The caller sets the bias lines and O1 to the whole chain's operating point (stages.sp), because
* the bias block's start-up loop sends every DC sweep point into gmin stepping. Each pair's
* drains reach the summing stage through 0 V sources, so the next stage is the load.
.param bias_vbn=1 bias_vbp=2 bias_vcn=1.5 bias_vcp=1.5 bias_o1=1
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VBN vbn 0 dc {bias_vbn}
VBP vbp 0 dc {bias_vbp}
VCN vcn 0 dc {bias_vcn}
VCP vcp 0 dc {bias_vcp}
VO1 o1 0 dc {bias_o1}

VCM cm 0 dc {vdd/2}
VDIFF diff 0 dc 0 ac 1
EP inp cm diff 0 0.5
EN inm cm diff 0 -0.5
XI vdd 0 inp inm vbn vbp trim0 trim1 trim2 trim3 nd1i nd2i pd1i pd2i rutlev_input
VND1 nd1 nd1i dc 0
VND2 nd2 nd2i dc 0
VPD1 pd1i pd1 dc 0
VPD2 pd2i pd2 dc 0
XS vdd 0 nd1 nd2 pd1 pd2 vbn vcp vcn o1 rutlev_sum

* output stage alone, OUT free, for its swing
VO1S o1s 0 dc 0
XOS vdd 0 o1s vbn vdd 0 outs rutlev_out
CLS outs 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let pr_x = v(vdd)
set pr_vdd = $&pr_x
let pr_x = v(vdd) / 66
set pr_step = $&pr_x
let pr_x = v(vdd) * (1 + 1e-6)
set pr_stop = $&pr_x
* The step is printed with few digits, so the level sweep ends half a step past VDD to keep 67 levels.
let pr_x = 66.5 * $pr_step
set pr_end = $&pr_x

* output stage transfer for the swing
dc vo1s 0 $pr_stop 10m
wrdata swing.dat v(outs)
destroy all

* +2 mV and -2 mV at every code, so the pairs' offsets cancel in gm
foreach pr_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pr_b0 = $pr_vdd * ($pr_code - 2 * floor($pr_code / 2))
  let pr_b1 = $pr_vdd * (floor($pr_code / 2) - 2 * floor($pr_code / 4))
  let pr_b2 = $pr_vdd * (floor($pr_code / 4) - 2 * floor($pr_code / 8))
  let pr_b3 = $pr_vdd * floor($pr_code / 8)
  alter vtrim0 dc = $&pr_b0
  alter vtrim1 dc = $&pr_b1
  alter vtrim2 dc = $&pr_b2
  alter vtrim3 dc = $&pr_b3
  alter vdiff dc = 2m
  dc vcm 0 $pr_end $pr_step
  wrdata pairs_{$pr_code}_plus.dat i(vnd1) i(vnd2) i(vpd1) i(vpd2) i(vo1)
  destroy all
  alter vdiff dc = -2m
  dc vcm 0 $pr_end $pr_step
  wrdata pairs_{$pr_code}_minus.dat i(vnd1) i(vnd2) i(vpd1) i(vpd2) i(vo1)
  destroy all
end

* tail currents at the top code, each pair fully steered where the other is off
let pr_x = $pr_vdd - 0.5
set pr_high = $&pr_x
foreach pr_level 0.5 $pr_high
  alter vcm dc = $pr_level
  foreach pr_sign 1 -1
    let pr_x = $pr_sign * 0.8
    alter vdiff dc = $&pr_x
    op
    let pr_n = i(vnd1) - i(vnd2)
    let pr_p = i(vpd1) - i(vpd2)
    echo "steered $pr_level $&pr_x $&pr_n $&pr_p"
  end
end

* fold transfer at the top code: each pair's drain current against what it delivers into O1
alter vdiff dc = 0
alter vcm dc = 0.5
ac dec 20 1e5 1e9
wrdata fold_p.dat i(vpd1) i(vpd2) i(vo1)
destroy all
alter vcm dc = $pr_high
ac dec 20 1e5 1e9
wrdata fold_n.dat i(vnd1) i(vnd2) i(vo1)
destroy all
echo "pairs done"
.endc
.end
