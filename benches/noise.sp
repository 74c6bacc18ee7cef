* noise: input-referred noise density of the trimmed unity-gain buffer at 0.5 V and VDD - 0.5 V
.include ../circuits/rutlev.sp

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
* the source and loop resistors belong to the testbench, so they are kept silent
RIN vin inp 1k noisy=0
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1 noisy=0
CL out 0 2p

.include trim.inc

.control
op
let nz_x = v(vdd) - 0.5
set nz_high = $&nz_x
set filetype = ascii

* every device's own spectrum goes to a raw file, and the closed-loop gain to a text file, because the
* kit gives the on trim switches a negative channel noise, which can make the total read low or nan
set nz_second = 0
foreach nz_name low high
  if $nz_second = 0
    alter vin dc = 0.5
  else
    alter vin dc = $nz_high
  end
  ac dec 20 10 1e7
  let nz_gain = mag(v(out)) / mag(v(vin))
  wrdata gain_{$nz_name}.txt nz_gain
  destroy all
  noise v(out) vin dec 20 10 1e7 1
  setplot previous
  write noise_{$nz_name}.raw
  let nz_at = abs(frequency - 1e3) lt 1
  let nz_1k_nv = 1e9 * vecmax(nz_at * inoise_spectrum)
  let nz_at = abs(frequency - 1e4) lt 10
  let nz_10k_nv = 1e9 * vecmax(nz_at * inoise_spectrum)
  echo "noise_{$nz_name}_1k_kit_nv = $&nz_1k_nv"
  echo "noise_{$nz_name}_10k_kit_nv = $&nz_10k_nv"
  setplot next
  let nz_total_uv = 1e6 * inoise_total
  echo "noise_{$nz_name}_total_kit_uv = $&nz_total_uv"
  destroy all
  set nz_second = 1
end
.endc

.end
