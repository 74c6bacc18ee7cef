* swing: unity-gain buffer with 2 pF, input ramped slowly from 0 V to VDD
.include ../circuits/rutlev.sp

* 3.3 V in 1 ms lags the output by about 0.02 mV, so the ramp reads as the DC transfer. A DC sweep
* needed gmin stepping at every point and took minutes.
.param ramp=1m
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1 pwl(0 0 10u 0 {10u+ramp} {vdd})
RIN vin inp 1k
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 rutlev
RLOOP out inm 1
CL out 0 2p

.include trim.inc

.control
save v(vin) v(out)
tran 1u 1.01m 0 1u
wrdata swing.txt v(vin) v(out)
meas tran sw_low find v(out) at = 10u
meas tran sw_high find v(out) at = 1.01m
echo "swing_out_at_0v = $&sw_low"
echo "swing_out_at_vdd = $&sw_high"
.endc

.end
