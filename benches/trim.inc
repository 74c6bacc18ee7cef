* production trim, run on the bench's own instance so a mismatch sample keeps its draw
* The deck netlists the buffer in unity gain with 2 pF and names its sources
* VSUPPLY, VIN (with ac 1) and VTRIM0 to VTRIM3.

Btrim_temp trim_temp 0 V=temper

.control
* corner conditions, kept as variables because vectors die with their plot
op
let trim_t = v(trim_temp)
let trim_v = v(vdd)
let trim_in = v(vin)
set trim_corner_temp = $&trim_t
set trim_corner_vdd = $&trim_v
set trim_corner_vin = $&trim_in

* trim conditions
option temp = 27
alter vsupply dc = 3.3

* closed-loop bandwidth at Vx - d, Vx and Vx + d for every code
set trim_bw = ( )
foreach trim_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let trim_b0 = 3.3 * ($trim_code - 2 * floor($trim_code / 2))
  let trim_b1 = 3.3 * (floor($trim_code / 2) - 2 * floor($trim_code / 4))
  let trim_b2 = 3.3 * (floor($trim_code / 4) - 2 * floor($trim_code / 8))
  let trim_b3 = 3.3 * floor($trim_code / 8)
  alter vtrim0 dc = $&trim_b0
  alter vtrim1 dc = $&trim_b1
  alter vtrim2 dc = $&trim_b2
  alter vtrim3 dc = $&trim_b3
  foreach trim_level 1.9 2.3 2.7
    alter vin dc = $trim_level
    * A failed operating point falls back to a transient and leaves OUT far from the input.
    * The 0.1 V bound leaves room for the offset of a mismatch sample.
    op
    let trim_error = abs(v(out) - $trim_level)
    let trim_idd = 0 - i(vsupply)
    let trim_follow = (trim_error lt 0.1) * (trim_idd gt 50e-6) * (trim_idd lt 1e-3)
    set trim_op_ok = $&trim_follow
    ac dec 30 1e5 1e9
    let trim_gain = db(mag(v(out)) + 1e-15) - vdb(vin)
    * a dead or broken circuit has no -3 dB point: it scores 0
    let trim_f3db = 0
    meas ac trim_f3db when trim_gain = -3 fall = 1
    if $trim_op_ok = 0
      let trim_f3db = 0
    end
    set trim_bw = ( $trim_bw $&trim_f3db )
    destroy all
  end
end
.endc

.include trim_pick.inc

.control
* apply the chosen code at the corner's own conditions, code 0 after a failed trim
let trim_on = $trim_corner_vdd
if $trim_code < 0
  let trim_on = 0
end
let trim_b0 = trim_on * ($trim_code - 2 * floor($trim_code / 2))
let trim_b1 = trim_on * (floor($trim_code / 2) - 2 * floor($trim_code / 4))
let trim_b2 = trim_on * (floor($trim_code / 4) - 2 * floor($trim_code / 8))
let trim_b3 = trim_on * floor($trim_code / 8)
alter vtrim0 dc = $&trim_b0
alter vtrim1 dc = $&trim_b1
alter vtrim2 dc = $&trim_b2
alter vtrim3 dc = $&trim_b3
option temp = $trim_corner_temp
alter vsupply dc = $trim_corner_vdd
alter vin dc = $trim_corner_vin
echo "code = $trim_code"
.endc
