* rejection: differential, common-mode and supply gains open loop, output servoed to VDD/2, at 0.5 V and VDD - 0.5 V
.include ../circuits/rutlev.sp

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
CL out 0 2p

* unity gain for the trim, cut after it
RLOOP out inm 1

* the openloop bench's servo: INM = level + (OUT - VDD/2) + correction, low-passed with a 1e9 s time constant
VLEVEL level 0 dc {vdd/2}
VCORRECTION correction 0 dc 0
BERR err 0 V = v(out) - 0.5 * v(vdd)
RSERVO err slow 1e9
CSERVO slow 0 1
BSERVO servo 0 V = v(level) + v(slow) + v(correction)
RSERVOOUT servo inm 1e12

.include trim.inc

.control
op
let rj_x = v(vdd)
set rj_vdd = $&rj_x
let rj_x = $rj_vdd - 0.5
set rj_high = $&rj_x

alter rloop r = 1e12
alter rservoout r = 1

* DC is read at 1 Hz, far below the servo's corner and above none of the buffer's poles
set rj_second = 0
foreach rj_name low high
  if $rj_second = 0
    set rj_level = 0.5
  else
    set rj_level = $rj_high
  end
  alter vin dc = $rj_level
  alter vlevel dc = $rj_level

  * the offset is cancelled so OUT sits at VDD/2
  alter vcorrection dc = 0
  op
  let rj_correction = v(out) - $rj_vdd / 2
  alter vcorrection dc = $&rj_correction
  op
  let rj_out_error = abs(v(out) - $rj_vdd / 2)
  if rj_out_error > 0.01
    echo "rejection: operating point off at $rj_level V"
  end

  * differential
  alter @vin[acmag] = 1
  alter @vlevel[acmag] = 0
  alter @vsupply[acmag] = 0
  ac dec 10 1 1e6
  let rj_gain = db(v(out) / (v(inp) - v(inm)))
  meas ac rj_1hz find rj_gain at = 1
  meas ac rj_100k find rj_gain at = 1e5
  echo "rejection_{$rj_name}_diff_1hz_db = $&rj_1hz"
  echo "rejection_{$rj_name}_diff_100k_db = $&rj_100k"
  destroy all

  * common mode, both inputs driven
  alter @vlevel[acmag] = 1
  ac dec 10 1 1e6
  let rj_gain = db(v(out) / v(inp))
  meas ac rj_1hz find rj_gain at = 1
  meas ac rj_100k find rj_gain at = 1e5
  echo "rejection_{$rj_name}_cm_1hz_db = $&rj_1hz"
  echo "rejection_{$rj_name}_cm_100k_db = $&rj_100k"
  destroy all

  * supply, inputs held
  alter @vin[acmag] = 0
  alter @vlevel[acmag] = 0
  alter @vsupply[acmag] = 1
  ac dec 10 1 1e6
  let rj_gain = db(v(out) / v(vdd))
  meas ac rj_1hz find rj_gain at = 1
  meas ac rj_100k find rj_gain at = 1e5
  echo "rejection_{$rj_name}_supply_1hz_db = $&rj_1hz"
  echo "rejection_{$rj_name}_supply_100k_db = $&rj_100k"
  destroy all
  set rj_second = 1
end
.endc

.end
