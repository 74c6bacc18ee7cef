* trim_glitch: unity-gain buffer with 2 pF, glitch on OUT when the trim code changes while it runs
.include ../circuits/rutlev.sp

* The trim sources set the code at DC. Each pin follows its code bit, inverted while its toggle is
* high, so every bit flips away from the trimmed code and back, one at a time and then all four.
.param edge=1n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 code0 0 dc 0
VTRIM1 code1 0 dc 0
VTRIM2 code2 0 dc 0
VTRIM3 code3 0 dc 0
VTOGGLE0 toggle0 0 pwl(0 0 0.5u 0 {0.5u+edge} 1 1.0u 1 {1.0u+edge} 0 4.5u 0 {4.5u+edge} 1 5.0u 1 {5.0u+edge} 0)
VTOGGLE1 toggle1 0 pwl(0 0 1.5u 0 {1.5u+edge} 1 2.0u 1 {2.0u+edge} 0 4.5u 0 {4.5u+edge} 1 5.0u 1 {5.0u+edge} 0)
VTOGGLE2 toggle2 0 pwl(0 0 2.5u 0 {2.5u+edge} 1 3.0u 1 {3.0u+edge} 0 4.5u 0 {4.5u+edge} 1 5.0u 1 {5.0u+edge} 0)
VTOGGLE3 toggle3 0 pwl(0 0 3.5u 0 {3.5u+edge} 1 4.0u 1 {4.0u+edge} 0 4.5u 0 {4.5u+edge} 1 5.0u 1 {5.0u+edge} 0)
BTRIM0 trim0 0 V = v(code0) + (v(vdd) - 2 * v(code0)) * v(toggle0)
BTRIM1 trim1 0 V = v(code1) + (v(vdd) - 2 * v(code1)) * v(toggle1)
BTRIM2 trim2 0 V = v(code2) + (v(vdd) - 2 * v(code2)) * v(toggle2)
BTRIM3 trim3 0 V = v(code3) + (v(vdd) - 2 * v(code3)) * v(toggle3)
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
op
let tg_x = v(vdd)
set tg_vdd = $&tg_x
let tg_x = $tg_vdd - 0.5
set tg_levels = ( 0.5 1.9 2.3 2.7 $&tg_x )
set tg_worst = 0
set tg_shift_worst = 0
set tg_bad = 0
foreach tg_level $tg_levels
  alter vin dc = $tg_level
  tran 0.2n 5.5u 0 0.2n
  meas tran tg_start find v(out) at = 0.49u
  if abs(tg_start - $tg_level) > 0.1
    set tg_bad = 1
  end
  set tg_level_worst = 0
  foreach tg_edge 0.5e-6 1.0e-6 1.5e-6 2.0e-6 2.5e-6 3.0e-6 3.5e-6 4.0e-6 4.5e-6 5.0e-6
    let tg_before_time = $tg_edge - 2n
    let tg_end_time = $tg_edge + 0.48u
    meas tran tg_before find v(out) at = $&tg_before_time
    meas tran tg_after find v(out) at = $&tg_end_time
    meas tran tg_high max v(out) from = $tg_edge to = $&tg_end_time
    meas tran tg_low min v(out) from = $tg_edge to = $&tg_end_time
    let tg_up = tg_high - tg_before
    let tg_down = tg_before - tg_low
    let tg_glitch = 500 * (tg_up + tg_down + abs(tg_up - tg_down))
    let tg_shift = 1e3 * abs(tg_after - tg_before)
    if tg_glitch > $tg_level_worst
      set tg_level_worst = $&tg_glitch
    end
    if tg_shift > $tg_shift_worst
      set tg_shift_worst = $&tg_shift
    end
  end
  echo "glitch at $tg_level V: $tg_level_worst mV"
  if $tg_level_worst > $tg_worst
    set tg_worst = $tg_level_worst
  end
  destroy all
end
if $tg_bad = 0
  echo "glitch_mv = $tg_worst"
  echo "glitch_shift_mv = $tg_shift_worst"
else
  echo "trim_glitch: OUT did not follow the input before the code changed"
end
.endc

.end
