* swing: open-loop gain against OUT, with OUT servoed to each level and the input common mode beside it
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

* bench servo as in the openloop bench, with its target at the level in place of VDD/2
VLEVEL level 0 dc {vdd/2}
VCORRECTION correction 0 dc 0
BERR err 0 V = v(out) - v(level)
RSERVO err slow 1e9
CSERVO slow 0 1
BSERVO servo 0 V = v(level) + v(slow) + v(correction)
RSERVOOUT servo inm 1e12

.include trim.inc

.control
op
let sw_x = v(vdd)
set sw_vdd = $&sw_x
alter rloop r = 1e12
alter rservoout r = 1

* 5 mV and 10 mV, 20 mV steps over the lowest and highest 0.5 V, and VDD/2
set sw_levels = ( 0.005 0.01 )
let sw_step = 1
while sw_step <= 25
  let sw_x = 0.02 * sw_step
  set sw_levels = ( $sw_levels $&sw_x )
  let sw_step = sw_step + 1
end
let sw_x = $sw_vdd / 2
set sw_levels = ( $sw_levels $&sw_x )
let sw_step = 25
while sw_step >= 1
  let sw_x = $sw_vdd - 0.02 * sw_step
  set sw_levels = ( $sw_levels $&sw_x )
  let sw_step = sw_step - 1
end
let sw_x = $sw_vdd - 0.01
let sw_y = $sw_vdd - 0.005
set sw_levels = ( $sw_levels $&sw_x $&sw_y )

echo "swing level_v out_v gain_db"
foreach sw_level $sw_levels
  alter vin dc = $sw_level
  alter vlevel dc = $sw_level

  * the second operating point cancels the offset, so OUT sits at the level
  alter vcorrection dc = 0
  op
  let sw_correction = v(out) - $sw_level
  alter vcorrection dc = $&sw_correction
  op
  let sw_out = v(out)
  set sw_out_now = $&sw_out

  ac lin 1 10 10
  let sw_gain = db(v(out) / (v(inp) - v(inm)))
  echo "swing $sw_level $sw_out_now $&sw_gain"
  destroy all
end
.endc

.end
