* idd: supply current of the trimmed buffer, largest over the input levels
.include ../circuits/rutlev.sp

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
op
let id_x = v(vdd)
set id_vdd = $&id_x
let id_x = $id_vdd - 0.3
let id_y = $id_vdd - 1.2
set id_levels = ( 0.3 0.8 1.3 1.7 1.9 2.1 2.3 2.5 $&id_y $&id_x )
set id_worst = 0
set id_bad = 0
foreach id_level $id_levels
  alter vin dc = $id_level
  tran 10n 2u
  meas tran id_average avg i(vsupply) from = 1u to = 2u
  meas tran id_out avg v(out) from = 1u to = 2u
  let id_ua = -1e6 * id_average
  echo "idd at $id_level V: $&id_ua uA, OUT $&id_out V"

  * a buffer that does not follow its input is not in its working state
  if abs(id_out - $id_level) > 0.1
    set id_bad = 1
  end
  if id_ua > $id_worst
    set id_worst = $&id_ua
  end
  destroy all
end
if $id_bad = 0
  echo "idd_ua = $id_worst"
else
  echo "idd: no figure, OUT did not follow the input at every level"
end
.endc

.end
