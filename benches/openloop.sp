* openloop: gm, gain, UGB and phase margin against input level, output servoed to VDD/2
.include ../circuits/rutlev.sp

* Cc's typical value; gm is read through it
.param cc_nominal=0.733p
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

* bench servo: INM = level + (OUT - VDD/2) + correction, low-passed with a 1e9 s time constant
* A unity DC loop converges like the buffer itself. A high-gain servo failed its operating
* points on some mismatch samples, and the fallback transient left OUT at a rail.
VLEVEL level 0 dc {vdd/2}
VCORRECTION correction 0 dc 0
BERR err 0 V = v(out) - 0.5 * v(vdd)
RSERVO err slow 1e9
CSERVO slow 0 1
BSERVO servo 0 V = v(level) + v(slow) + v(correction)
RSERVOOUT servo inm 1e12

* bars for the 0/1 yield figures, read at the first operating point
VGMBAR gm_bar 0 dc {gm_ratio_yield_max}
VPMBAR pm_bar 0 dc {pm_yield_min_deg}
VCC cc_value 0 dc {cc_nominal}

.include trim.inc

.control
op
let ol_x = v(gm_bar)
set ol_gm_bar = $&ol_x
let ol_x = v(pm_bar)
set ol_pm_bar = $&ol_x
let ol_x = v(cc_value)
set ol_cc = $&ol_x
let ol_x = v(vdd)
set ol_vdd = $&ol_x

alter rloop r = 1e12
alter rservoout r = 1

* 66 equal steps from 0 V to VDD, then 0.1 V, VDD - 0.1 V, 0.5 V and VDD - 0.5 V
set ol_levels = ( )
let ol_step = 0
while ol_step <= 66
  let ol_x = ol_step * $ol_vdd / 66
  set ol_levels = ( $ol_levels $&ol_x )
  let ol_step = ol_step + 1
end
let ol_x = $ol_vdd - 0.1
let ol_y = $ol_vdd - 0.5
set ol_levels = ( $ol_levels 0.1 $&ol_x 0.5 $&ol_y )
let ol_x = $ol_vdd - 0.5
set ol_vos_hi_level = $&ol_x

set ol_bad = 0
set ol_gm_max = 0
set ol_gm_min = 1e9
set ol_ugb_min = 1e12
set ol_pm_min = 1e3
set ol_gain_min = 1e3
set ol_vos_lo = 1e9
set ol_vos_hi = 1e9
echo "openloop level_v gm_us ugb_mhz pm_deg gain_db vos_mv"
foreach ol_level $ol_levels
  alter vin dc = $ol_level
  alter vlevel dc = $ol_level

  * first pass reads the offset, second pass cancels it so OUT sits at VDD/2
  alter vcorrection dc = 0
  op
  let ol_correction = v(out) - $ol_vdd / 2
  alter vcorrection dc = $&ol_correction
  op

  * operating-point sanity: a failed op falls back to a transient and leaves OUT at a rail
  let ol_out_error = abs(v(out) - $ol_vdd / 2)
  let ol_idd = -i(vsupply)
  let ol_vos = 1000 * (v(inm) - v(inp))
  let ol_servo_error = abs(v(inm) - v(servo))
  if ol_out_error > 0.01 | ol_servo_error > 1e-3 | ol_idd < 100e-6 | ol_idd > 600e-6
    let ol_out_now = v(out)
    echo "openloop: operating point off at $ol_level V (OUT $&ol_out_now V, supply $&ol_idd A)"
    set ol_bad = 1
  end
  if abs($ol_level - 0.5) < 1e-6
    set ol_vos_lo = $&ol_vos
  end
  if abs($ol_level - $ol_vos_hi_level) < 1e-6
    set ol_vos_hi = $&ol_vos
  end
  set ol_vos_now = $&ol_vos

  ac dec 20 1 1e9
  let ol_a = v(out) / (v(inp) - v(inm))
  let ol_adb = db(ol_a)
  let ol_aph = 180 / pi * cph(ol_a)
  * failed measures keep these values, which fail every row
  let ol_ugb = 0
  let ol_phase = -180
  let ol_mag1m = -100
  let ol_gain = -100
  meas ac ol_ugb when ol_adb = 0 fall = 1
  meas ac ol_phase find ol_aph at = $&ol_ugb
  meas ac ol_mag1m find ol_adb at = 1e6
  meas ac ol_gain find ol_adb at = 10
  let ol_pm = 180 + ol_phase
  let ol_gm = 2 * pi * 1e6 * $ol_cc * 10^(ol_mag1m / 20)
  let ol_gm_us = 1e6 * ol_gm
  let ol_ugb_mhz = 1e-6 * ol_ugb
  echo "openloop $ol_level $&ol_gm_us $&ol_ugb_mhz $&ol_pm $&ol_gain $ol_vos_now"

  if ol_gm > $ol_gm_max
    set ol_gm_max = $&ol_gm
  end
  if ol_gm < $ol_gm_min
    set ol_gm_min = $&ol_gm
  end
  if ol_ugb < $ol_ugb_min
    set ol_ugb_min = $&ol_ugb
  end
  if ol_pm < $ol_pm_min
    set ol_pm_min = $&ol_pm
  end
  if $ol_level > 0.1 - 1e-6 & $ol_level < $ol_vdd - 0.1 + 1e-6 & ol_gain < $ol_gain_min
    set ol_gain_min = $&ol_gain
  end
  destroy all
end

if $ol_bad = 0
  let ol_ratio = $ol_gm_max / $ol_gm_min
  let ol_gm_ok = ol_ratio le $ol_gm_bar
  let ol_pm_ok = $ol_pm_min ge $ol_pm_bar
  let ol_ugb_mhz = 1e-6 * $ol_ugb_min
  echo "gm_ratio = $&ol_ratio"
  echo "gm_ok = $&ol_gm_ok"
  echo "pm_deg = $ol_pm_min"
  echo "pm_ok = $&ol_pm_ok"
  echo "ugb_mhz = $&ol_ugb_mhz"
  echo "gain_db = $ol_gain_min"
  echo "vos_lo_mv = $ol_vos_lo"
  echo "vos_hi_mv = $ol_vos_hi"
else
  echo "openloop: no figures, an operating point failed its check"
end
.endc

.end
