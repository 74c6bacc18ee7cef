* swing: DC transfer of the trimmed unity-gain buffer with 2 pF, input swept from 0 V to VDD
.include ../circuits/rutlev.sp

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
op
let sw_x = v(vdd)
set sw_vdd = $&sw_x
save v(vin) v(out)
dc vin 0 $sw_vdd 0.005
wrdata swing.txt v(out)
let sw_last = length(v(out)) - 1
let sw_low = v(out)[0]
let sw_high = v(out)[sw_last]
echo "swing_out_at_0v = $&sw_low"
echo "swing_out_at_vdd = $&sw_high"
.endc

.end
