* rutlev model: the trimmed buffer as a unity-gain follower, OUT against a DC input across the supply
.include ../circuits/rutlev.sp

* The caller sets the trim bits (0 or 1) to the code that the production trim chose.
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc {vdd * trim_bit0}
VTRIM1 trim1 0 dc {vdd * trim_bit1}
VTRIM2 trim2 0 dc {vdd * trim_bit2}
VTRIM3 trim3 0 dc {vdd * trim_bit3}
VIN inp 0 dc {vdd/2}
X1 vdd 0 inp out out trim0 trim1 trim2 trim3 vdd rutlev
CL out 0 2p

.control
op
let fo_x = v(vdd)
set fo_vdd = $&fo_x

* 20 mV steps within 0.6 V of each rail, 0.3 V steps between
set fo_levels = ( )
let fo_step = 0
while fo_step <= 30
  let fo_x = fo_step * 0.02
  set fo_levels = ( $fo_levels $&fo_x )
  let fo_step = fo_step + 1
end
let fo_step = 1
while fo_step <= 6
  let fo_x = 0.6 + fo_step * ($fo_vdd - 1.2) / 7
  set fo_levels = ( $fo_levels $&fo_x )
  let fo_step = fo_step + 1
end
let fo_step = 30
while fo_step >= 0
  let fo_x = $fo_vdd - fo_step * 0.02
  set fo_levels = ( $fo_levels $&fo_x )
  let fo_step = fo_step - 1
end

* A failed operating point falls back to a transient, so each one is checked by its supply current.
set fo_bad = 0
foreach fo_level $fo_levels
  alter vin dc = $fo_level
  op
  let fo_idd = -i(vsupply)
  let fo_out = v(out)
  let fo_error = v(out) - $fo_level
  if fo_idd < 50e-6 | fo_idd > 1e-3
    echo "follower: operating point off at $fo_level V (OUT $&fo_out V, supply $&fo_idd A)"
    set fo_bad = 1
  end
  echo "follow $fo_level $&fo_out $&fo_error"
  destroy all
end
if $fo_bad = 0
  echo "follower done"
end
.endc

.end
