* full_step: unity-gain buffer with 2 pF, a step from 0.1 V to VDD - 0.1 V and back, settling to 1.6 mV
.include ../circuits/rutlev.sp

* up at 1 us, down at 3 us
.param low=0.1 high={vdd-0.1} edge=1n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 {low} 1u {low} {1u+edge} {high} 3u {high} {3u+edge} {low})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
save v(out)
tran 0.2n 5u 0 0.5n
set fs_bad = 0

* rising step
meas tran fs_final find v(out) at = 2.98u
meas tran fs_peak max v(out) from = 1u to = 2.98u
let fs_error = abs(v(out) - fs_final)
let fs_settled = 0
meas tran fs_settled when fs_error = 1.6e-3 cross = last from = 1u to = 2.98u
let fs_rise_ns = 1e9 * (fs_settled - 1u)
let fs_rise_over_mv = 1e3 * (fs_peak - fs_final)
echo "full step up: settled at $&fs_final V"
if fs_settled <= 1u
  set fs_bad = 1
end

* falling step
meas tran fs_final_low find v(out) at = 4.98u
meas tran fs_trough min v(out) from = 3u to = 4.98u
let fs_error_low = abs(v(out) - fs_final_low)
let fs_settled_low = 0
meas tran fs_settled_low when fs_error_low = 1.6e-3 cross = last from = 3u to = 4.98u
let fs_fall_ns = 1e9 * (fs_settled_low - 3u)
let fs_fall_over_mv = 1e3 * (fs_final_low - fs_trough)
echo "full step down: settled at $&fs_final_low V"
if fs_settled_low <= 3u
  set fs_bad = 1
end

if $fs_bad = 0
  echo "full_rise_ns = $&fs_rise_ns"
  echo "full_rise_overshoot_mv = $&fs_rise_over_mv"
  echo "full_fall_ns = $&fs_fall_ns"
  echo "full_fall_overshoot_mv = $&fs_fall_over_mv"
else
  echo "full_step: a step never left or never re-entered its band"
end
.endc

.end
