* rutlev model: whole chain at mid-supply, summing and output stages for the fit

* The cells come from the netlist that the caller includes. OUT is held at mid-supply by a DC
* servo into O1 that is open above a microhertz, so the AC run sees the stages as they are in loop.
VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
XB vdd 0 vdd vbn vbp vcn vcp enb rutlev_bias
VCM inp 0 dc {vdd/2}
XI vdd 0 inp inp vbn vbp trim0 trim1 trim2 trim3 nd1 nd2 pd1 pd2 rutlev_input
XS vdd 0 nd1 nd2 pd1 pd2 vbn vcp vcn o1 rutlev_sum
XO vdd 0 o1 vbn vdd enb out rutlev_out
CL out 0 2p

BERR err 0 V = v(out) - 0.5 * v(vdd)
RSERVO err slow 1e9
CSERVO slow 0 1
GSERVO 0 o1 slow 0 0.1
IINJECT 0 o1 dc 0 ac 0

* output stage alone, with OUT held, for its gm; it has its own supply so VSUPPLY reads the buffer
VSUPPLYB vddb 0 dc {vdd}
VO1B o1b 0 dc 0 ac 0
VOUTB outb 0 dc {vdd/2}
XOB vddb 0 o1b vbn vddb 0 outb rutlev_out

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

op
let st_x = v(out) - v(vdd) / 2
if abs(st_x) > 1e-3
  echo "stages: the servo left OUT $&st_x V from mid-supply"
  quit 1
end
let st_x = v(vdd)
echo "vdd_v = $&st_x"
let st_x = -i(vsupply)
echo "idd_a = $&st_x"
let st_x = v(o1)
set st_o1 = $&st_x
echo "o1_v = $st_o1"
let st_x = v(vbn)
echo "vbn_v = $&st_x"
let st_x = v(vbp)
echo "vbp_v = $&st_x"
let st_x = v(vcn)
echo "vcn_v = $&st_x"
let st_x = v(vcp)
echo "vcp_v = $&st_x"

* transimpedance from O1 to OUT; a current into O1 would also reach VBP, so gm2 has its own run
alter iinject ac = 1
ac dec 20 1 1e9
wrdata transimpedance.dat v(out)
destroy all
alter iinject ac = 0
alter vo1b dc = $st_o1
alter vo1b ac = 1
ac dec 10 1e3 1e4
wrdata output_gm.dat i(voutb)
echo "stages done"
.endc
.end
