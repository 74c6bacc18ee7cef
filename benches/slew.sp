* slew: unity-gain buffer with 2 pF, a large step up and down, then a 0.5 V settling step
.include ../circuits/rutlev.sp

* 0.3 V to VDD - 0.3 V at 1 us and back at 2 us; 0.3 V to 0.8 V at 3 us
.param low=0.3 high={vdd-0.3} small=0.8 edge=1n
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 {low} 1u {low} {1u+edge} {high} 2u {high} {2u+edge} {low}
+ 3u {low} {3u+edge} {small})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 vdd rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
save v(vin) v(out)
tran 0.5n 4u 0 0.5n
wrdata slew.txt v(vin) v(out)
meas tran sl_high find v(out) at = 1.99u
meas tran sl_low find v(out) at = 2.99u
meas tran sl_small find v(out) at = 3.99u
echo "slew_out_high = $&sl_high"
echo "slew_out_low = $&sl_low"
echo "slew_out_small = $&sl_small"
.endc

.end
