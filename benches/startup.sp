Rutlev start-up from a supply ramp

.include ../circuits/rutlev.sp

.param vdd=3.3 ramp_us=1
.csparam ramp_us = {ramp_us}

X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
VSUPPLY vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
VFB out inm 0
CLOAD out 0 2p
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0

.include trim.inc

.control
save v(vdd) v(x1.vbn) v(x1.vbp) v(x1.vcn) v(x1.vcp)
let stop = ramp_us*1u + 30u
let step = ramp_us*1u/100
if step gt 50n
  let step = 50n
end
tran 10n $&stop 0 $&step

* supply at 95 %
let last = length(time) - 1
let index = vector(length(time))
let supply = v(vdd)[last]
let above = v(vdd) ge 0.95*supply
let k = vecmin(above*index + (1 - above)*length(time))
let t95 = time[k-1] + (time[k] - time[k-1])*(0.95*supply - v(vdd)[k-1])/(v(vdd)[k] - v(vdd)[k-1])

* last entry into 1 % of the final value
* VBP and VCP are taken from VDD. They follow the supply, so against ground they would settle only with the ramp.
let line_vbn = v(x1.vbn)
let line_vbp = v(vdd) - v(x1.vbp)
let line_vcn = v(x1.vcn)
let line_vcp = v(vdd) - v(x1.vcp)
let latest = 0
foreach name vbn vbp vcn vcp
  let wave = line_$name
  let final = wave[last]
  let error = abs(wave - final) - 0.01*abs(final)
  let outside = error gt 0
  let k = vecmax(outside*index)
  if outside[k] gt 0
    let entry = time[k] + (time[k+1] - time[k])*error[k]/(error[k] - error[k+1])
    if entry gt latest
      let latest = entry
    end
  end
end

* figure
let t_start_us = (latest - t95)/1u
if t_start_us lt 0
  let t_start_us = 0
end

* dead bias, with levels well below the running ones at every corner
let final_vbn = line_vbn[last]
let final_vbp = line_vbp[last]
if final_vbn lt 0.8 or final_vbp lt 0.9
  let t_start_us = 1000
end
echo "final VBN $&final_vbn V, VDD-VBP $&final_vbp V, supply at 95 % at $&t95 s"
print t_start_us
.endc

.end
