* overload: recovery from an input driven past each rail, unity gain into 2 pF
.include ../circuits/rutlev.sp

* below VSS from 0.5 to 3.5 us, above VDD from 5.5 to 8.5 us, mid-supply between
.param over=0.3 edge=1n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 0.5u {vdd/2} {0.5u+edge} {-over} 3.5u {-over} {3.5u+edge} {vdd/2}
+ 5.5u {vdd/2} {5.5u+edge} {vdd+over} 8.5u {vdd+over} {8.5u+edge} {vdd/2})
RIN vin inp 10k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
save out x1.o1 vdd
tran 0.5n 10.5u 0 1n

* failed measures keep these values, which fail the checks below
let ov_supply = 0
let ov_final_low = -1
let ov_final_high = -1
let ov_peak_low = 1e3
let ov_dip_high = -1e3
let ov_out_low = -1
let ov_out_high = -1
let ov_o1_low = -1
let ov_o1_high = -1
meas tran ov_supply find v(vdd) at = 1u
set ov_vdd = $&ov_supply

* levels held during each overdrive and after each recovery
meas tran ov_out_low avg v(out) from = 3u to = 3.5u
meas tran ov_o1_low avg v(x1.o1) from = 3u to = 3.5u
meas tran ov_out_high avg v(out) from = 8u to = 8.5u
meas tran ov_o1_high avg v(x1.o1) from = 8u to = 8.5u
meas tran ov_final_low find v(out) at = 5.45u
meas tran ov_final_high find v(out) at = 10.45u
echo "overload: input below VSS, OUT $&ov_out_low V and O1 $&ov_o1_low V"
echo "overload: input above VDD, OUT $&ov_out_high V and O1 $&ov_o1_high V"
echo "overload: OUT settles to $&ov_final_low V and $&ov_final_high V"

* A buffer that does not sit at the rail it is driven to has reversed its phase.
set ov_bad = 0
meas tran ov_peak_low max v(out) from = 1u to = 3.5u
meas tran ov_dip_high min v(out) from = 6u to = 8.5u
if ov_peak_low > 0.1 | ov_dip_high < $ov_vdd - 0.1
  echo "overload: OUT left the rail that the input is driven to (OUT up to $&ov_peak_low V with the input below VSS, down to $&ov_dip_high V with it above VDD)"
  set ov_bad = 1
end
if abs(ov_final_low - $ov_vdd / 2) > 0.02 | abs(ov_final_high - $ov_vdd / 2) > 0.02
  echo "overload: OUT did not return to mid-supply"
  set ov_bad = 1
end

* recovery: last exit from the 1.6 mV band around the final value
let ov_error_low = abs(v(out) - ov_final_low)
let ov_error_high = abs(v(out) - ov_final_high)
let ov_back_low = 0
let ov_back_high = 0
meas tran ov_back_low when ov_error_low = 1.6e-3 cross = last from = 3.5u to = 5.45u
meas tran ov_back_high when ov_error_high = 1.6e-3 cross = last from = 8.5u to = 10.45u
if ov_back_low <= 3.5e-6 | ov_back_high <= 8.5e-6
  echo "overload: OUT never left or never re-entered its band"
  set ov_bad = 1
end

if $ov_bad = 0
  let ov_low_ns = 1e9 * (ov_back_low - 3.5e-6)
  let ov_high_ns = 1e9 * (ov_back_high - 8.5e-6)
  echo "recovery_low_ns = $&ov_low_ns"
  echo "recovery_high_ns = $&ov_high_ns"
else
  echo "overload: no figures, the run is not sane"
end
.endc

.end
