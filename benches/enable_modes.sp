* enable modes: supply ramps with EN high, EN late, an EN glitch and a code changed while off
.include ../circuits/rutlev.sp

* Every source that a case moves has a PWL that the control block rewrites. The DC values serve the
* trim's operating points, the PWLs the transients.
VSUPPLY vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VTRIM0 trim0 0 dc 0 pwl(0 0 1 0)
VTRIM1 trim1 0 dc 0 pwl(0 0 1 0)
VTRIM2 trim2 0 dc 0 pwl(0 0 1 0)
VTRIM3 trim3 0 dc 0 pwl(0 0 1 0)
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
* EN is a 3.3 V CMOS level, so it follows the supply while that ramps
VENABLE enable 0 dc 1 pwl(0 1 1 1)
BEN en 0 V = v(vdd) * v(enable)
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 en rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
let md_x = $trim_corner_vdd
set md_vdd = $&md_x
let md_x = $md_vdd - 0.3
set md_top = $&md_x

* trimmed code, and the far end of the range for the code set before a change while off
set md_code = $trim_code
let md_x = 15 * ($trim_code < 8)
set md_other = $&md_x
let md_x = $md_vdd * ($md_code - 2 * floor($md_code / 2))
set md_b0 = $&md_x
let md_x = $md_vdd * (floor($md_code / 2) - 2 * floor($md_code / 4))
set md_b1 = $&md_x
let md_x = $md_vdd * (floor($md_code / 4) - 2 * floor($md_code / 8))
set md_b2 = $&md_x
let md_x = $md_vdd * floor($md_code / 8)
set md_b3 = $&md_x
let md_x = $md_vdd * ($md_other - 2 * floor($md_other / 2))
set md_o0 = $&md_x
let md_x = $md_vdd * (floor($md_other / 2) - 2 * floor($md_other / 4))
set md_o1 = $&md_x
let md_x = $md_vdd * (floor($md_other / 4) - 2 * floor($md_other / 8))
set md_o2 = $&md_x
let md_x = $md_vdd * floor($md_other / 8)
set md_o3 = $&md_x

* cases: 1 a 1 us supply ramp and 2 a 1 ms ramp with EN high, 3 EN rising 5 us after a 1 us ramp,
* 4 EN low for 50 ns, 5 the code moved from the far end to the trimmed one while EN is low.
* Each is timed from its last event until OUT stays within 1 mV of its level 20 us later.
foreach md_case 1 2 3 4 5
  foreach md_level 0.3 $md_top
    alter vin dc = $md_level
    alter @vtrim0[pwl] = [ 0 $md_b0 1 $md_b0 ]
    alter @vtrim1[pwl] = [ 0 $md_b1 1 $md_b1 ]
    alter @vtrim2[pwl] = [ 0 $md_b2 1 $md_b2 ]
    alter @vtrim3[pwl] = [ 0 $md_b3 1 $md_b3 ]
    alter @vsupply[pwl] = [ 0 $md_vdd 1 $md_vdd ]
    alter @venable[pwl] = [ 0 1 1 1 ]
    if $md_case = 1
      set md_name = ramp_1us
      alter @vsupply[pwl] = [ 0 0 1u $md_vdd 1 $md_vdd ]
      let md_event = 1e-6
    end
    if $md_case = 2
      set md_name = ramp_1ms
      alter @vsupply[pwl] = [ 0 0 1m $md_vdd 1 $md_vdd ]
      let md_event = 1e-3
    end
    if $md_case = 3
      set md_name = en_late
      alter @vsupply[pwl] = [ 0 0 1u $md_vdd 1 $md_vdd ]
      alter @venable[pwl] = [ 0 0 6u 0 6.001u 1 1 1 ]
      let md_event = 6.001e-6
    end
    if $md_case = 4
      set md_name = glitch
      alter @venable[pwl] = [ 0 1 2u 1 2.001u 0 2.05u 0 2.051u 1 1 1 ]
      let md_event = 2.051e-6
    end
    if $md_case = 5
      set md_name = trim_off
      alter @vtrim0[pwl] = [ 0 $md_o0 7u $md_o0 7.001u $md_b0 1 $md_b0 ]
      alter @vtrim1[pwl] = [ 0 $md_o1 7u $md_o1 7.001u $md_b1 1 $md_b1 ]
      alter @vtrim2[pwl] = [ 0 $md_o2 7u $md_o2 7.001u $md_b2 1 $md_b2 ]
      alter @vtrim3[pwl] = [ 0 $md_o3 7u $md_o3 7.001u $md_b3 1 $md_b3 ]
      alter @venable[pwl] = [ 0 1 2u 1 2.001u 0 12u 0 12.001u 1 1 1 ]
      let md_event = 12.001e-6
    end
    let md_stop = md_event + 20e-6
    let md_end = md_stop - 1e-6
    let md_step = 20e-9
    if md_event > 100e-6
      let md_step = 1e-6
    end
    tran 10n $&md_stop 0 $&md_step
    meas tran md_final avg v(out) from = $&md_end to = $&md_stop
    let md_error = abs(v(out) - md_final)
    let md_settled = 0
    meas tran md_settled when md_error = 1e-3 cross = last from = $&md_event to = $&md_stop
    let md_us = 1e6 * (md_settled - md_event)
    if md_settled <= md_event
      let md_us = 0
    end
    let md_miss = 1e3 * (md_final - $md_level)
    echo "mode $md_name $md_level: wake_us = $&md_us, out_error_mv = $&md_miss, code $md_code"
    destroy all
  end
end
echo "enable modes done"
.endc

.end
