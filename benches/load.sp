* load: open-loop phase margin against load capacitance and input level, output servoed to VDD/2
.include ../circuits/rutlev.sp

.param cl_nominal=2p
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
CL out 0 {cl_nominal}

* unity gain for the trim, cut after it
RLOOP out inm 1

* the openloop bench's servo, which holds OUT at VDD/2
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
let ld_x = v(vdd)
set ld_vdd = $&ld_x

alter rloop r = 1e12
alter rservoout r = 1

* 33 equal steps from 0 V to VDD
set ld_levels = ( )
let ld_step = 0
while ld_step <= 33
  let ld_x = ld_step * $ld_vdd / 33
  set ld_levels = ( $ld_levels $&ld_x )
  let ld_step = ld_step + 1
end

set ld_bad = 0
echo "load level_v cl_pf ugb_mhz pm_deg"
foreach ld_level $ld_levels
  alter vin dc = $ld_level
  alter vlevel dc = $ld_level
  alter cl c = 2p
  alter vcorrection dc = 0
  op
  let ld_correction = v(out) - $ld_vdd / 2
  alter vcorrection dc = $&ld_correction
  op

  * a failed op falls back to a transient and leaves OUT at a rail
  let ld_out_error = abs(v(out) - $ld_vdd / 2)
  let ld_idd = -i(vsupply)
  if ld_out_error > 0.01 | ld_idd < 100e-6 | ld_idd > 600e-6
    echo "load: operating point off at $ld_level V"
    set ld_bad = 1
  end

  foreach ld_cl 2 2.5 3 3.5 4 4.5 5 5.5 6 7 8 10
    alter cl c = $ld_cl*1e-12
    ac dec 40 1e5 1e9
    let ld_a = v(out) / (v(inp) - v(inm))
    let ld_adb = db(ld_a)
    let ld_aph = 180 / pi * cph(ld_a)
    * failed measures keep these values, which characterise.py refuses
    let ld_ugb = 0
    let ld_phase = -180
    meas ac ld_ugb when ld_adb = 0 fall = 1
    meas ac ld_phase find ld_aph at = $&ld_ugb
    let ld_pm = 180 + ld_phase
    let ld_ugb_mhz = 1e-6 * ld_ugb
    echo "load $ld_level $ld_cl $&ld_ugb_mhz $&ld_pm"
    destroy all
  end
end
alter cl c = 2p

if $ld_bad = 0
  echo "load_levels = 34"
else
  echo "load: no figures, an operating point failed its check"
end
.endc

.end
