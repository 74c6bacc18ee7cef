* settle: unity-gain 0.5 V steps into 2 pF, time to stay within 0.1 % of the step
.include ../circuits/rutlev.sp

* steps at 1, 2, 4 and 5 us; the 3 us move only sets up the upper pair
.param lo1=0.3 hi1=0.8 lo2={vdd-0.8} hi2={vdd-0.3} edge=2n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 {lo1} 1u {lo1} {1u+edge} {hi1} 2u {hi1} {2u+edge} {lo1}
+ 3u {lo1} {3u+edge} {lo2} 4u {lo2} {4u+edge} {hi2} 5u {hi2} {5u+edge} {lo2})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
tran 0.2n 6u 0 0.5n
set st_worst = 0
set st_bad = 0
foreach st_start 1e-6 2e-6 4e-6 5e-6
  let st_end = $st_start + 0.98e-6
  meas tran st_final find v(out) at = $&st_end
  let st_error = abs(v(out) - st_final)
  * the band is 0.1 % of the 0.5 V step
  let st_settled = 0
  meas tran st_settled when st_error = 0.5e-3 cross = last from = $st_start to = $&st_end
  let st_ns = 1e9 * (st_settled - $st_start)
  echo "settle step at $st_start s: $&st_ns ns"
  if st_settled <= $st_start
    set st_bad = 1
  end
  if st_ns > $st_worst
    set st_worst = $&st_ns
  end
end
if $st_bad = 0
  echo "t_settle_ns = $st_worst"
else
  echo "settle: a step never left or never re-entered its band"
end
.endc

.end
