* kickback: unity-gain buffer, the ADC's 2 pF sampling capacitor reset to a rail and then connected to OUT
.include ../circuits/rutlev.sp

* Reset to 0 V and connected at 1 us with the input at VDD - 0.3 V, then reset to VDD and connected
* at 4 us with the input at 0.3 V. OUT carries no other load while the switch is open.
.param high={vdd-0.3} low=0.3 edge=1n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 {high} 2u {high} {2u+edge} {low})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1

* sampling capacitor and its switches
* Each switch is a conductance that ramps to 10 ohm over its 1 ns edge. An abrupt switch rang in the
* integration and read the dip 0.13 V too deep on a stand-in with a known answer.
CSAMPLE sample 0 2p
VCONNECT connect 0 pwl(0 0 1u 0 {1u+edge} 1 2u 1 {2u+edge} 0 4u 0 {4u+edge} 1 5u 1 {5u+edge} 0)
VRESETLOW reset_low 0 pwl(0 1 0.9u 1 {0.9u+edge} 0)
VRESETHIGH reset_high 0 pwl(0 0 2.1u 0 {2.1u+edge} 1 3.9u 1 {3.9u+edge} 0)
BCONNECT out sample I = v(out, sample) * (1e-12 + 0.1 * v(connect))
BRESETLOW sample 0 I = v(sample) * (1e-12 + 0.1 * v(reset_low))
BRESETHIGH sample vdd I = v(sample, vdd) * (1e-12 + 0.1 * v(reset_high))

.include trim.inc

.control
save v(out) v(sample)
tran 0.2n 5u 0 0.5n
set kb_bad = 0

* capacitor reset to 0 V
meas tran kb_final find v(out) at = 1.98u
meas tran kb_before find v(out) at = 0.99u
meas tran kb_low min v(out) from = 1u to = 1.98u
let kb_error = abs(v(out) - kb_final)
let kb_settled = 0
meas tran kb_settled when kb_error = 1.6e-3 cross = last from = 1u to = 1.98u
let kb_zero_ns = 1e9 * (kb_settled - 1u)
let kb_zero_dip = kb_before - kb_low
if kb_settled <= 1u
  set kb_bad = 1
end

* capacitor reset to VDD
meas tran kb_final_high find v(out) at = 4.98u
meas tran kb_before_high find v(out) at = 3.99u
meas tran kb_high max v(out) from = 4u to = 4.98u
let kb_error_high = abs(v(out) - kb_final_high)
let kb_settled_high = 0
meas tran kb_settled_high when kb_error_high = 1.6e-3 cross = last from = 4u to = 4.98u
let kb_vdd_ns = 1e9 * (kb_settled_high - 4u)
let kb_vdd_bump = kb_high - kb_before_high
if kb_settled_high <= 4u
  set kb_bad = 1
end

if $kb_bad = 0
  echo "kick_zero_ns = $&kb_zero_ns"
  echo "kick_zero_dip_v = $&kb_zero_dip"
  echo "kick_vdd_ns = $&kb_vdd_ns"
  echo "kick_vdd_bump_v = $&kb_vdd_bump"
else
  echo "kickback: OUT never left or never re-entered its band"
end
.endc

.end
