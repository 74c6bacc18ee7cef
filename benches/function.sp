* function: whole buffer from a dead supply, trimmed, tracking an input staircase
.include ../circuits/rutlev.sp

* supply ramps from 0 V in 1 us; the staircase starts at 10 us, 1 us a step
.param ramp=1u start=10u
VSUPPLY vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
* 0.3 V to 2.9 V in 0.2 V steps (through 2.1 V), then VDD - 0.3 V
VIN vin 0 dc {vdd/2} ac 1 pwl(0 0.3 {start} 0.3
+ {start+1u} 0.3 {start+1u+2n} 0.5 {start+2u} 0.5 {start+2u+2n} 0.7 {start+3u} 0.7 {start+3u+2n} 0.9
+ {start+4u} 0.9 {start+4u+2n} 1.1 {start+5u} 1.1 {start+5u+2n} 1.3 {start+6u} 1.3 {start+6u+2n} 1.5
+ {start+7u} 1.5 {start+7u+2n} 1.7 {start+8u} 1.7 {start+8u+2n} 1.9 {start+9u} 1.9 {start+9u+2n} 2.1
+ {start+10u} 2.1 {start+10u+2n} 2.3 {start+11u} 2.3 {start+11u+2n} 2.5 {start+12u} 2.5 {start+12u+2n} 2.7
+ {start+13u} 2.7 {start+13u+2n} 2.9 {start+14u} 2.9 {start+14u+2n} {vdd-0.3})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
tran 1n 25u 0 5n
set fn_worst = 0
let fn_step = 0
while fn_step < 15
  * each step is read 10 ns before the next edge
  let fn_at = 10e-6 + (fn_step + 1) * 1e-6 - 10e-9
  meas tran fn_out find v(out) at = $&fn_at
  meas tran fn_in find v(vin) at = $&fn_at
  let fn_error = 1000 * abs(fn_out - fn_in)
  echo "function step $&fn_step: input $&fn_in V, error $&fn_error mV"
  if fn_error > $fn_worst
    set fn_worst = $&fn_error
  end
  let fn_step = fn_step + 1
end
echo "track_err_mv = $fn_worst"
.endc

.end
