* enable: supply current, OUT leakage and OUT capacitance with EN low, and wake-up on EN rising
.include ../circuits/rutlev.sp

VSUPPLY vdd 0 dc {vdd}
VTRIM0 trim0 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM3 trim3 0 dc 0
VIN vin 0 dc {vdd/2} ac 1
RIN vin inp 1k
VEN en 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
X1 vdd 0 inp inm out trim0 trim1 trim2 trim3 en rutlev
RLOOP out inm 1
CL out 0 2p

* OUT forced through RFORCE for the leakage and capacitance cases, open otherwise
VFORCE force 0 dc {vdd/2} ac 0
RFORCE out force 1e12
* INM held at OUT's level through RHOLD when OUT's own capacitance is read
VHOLD hold 0 dc {vdd/2}
RHOLD hold inm 1e12

.include trim.inc

.control
let en_x = $trim_corner_vdd
set en_vdd = $&en_x
let en_x = $en_vdd / 2
set en_mid = $&en_x
let en_x = $en_vdd - 0.1
set en_top = $&en_x
let en_x = $en_vdd - 0.3
set en_wake_top = $&en_x
set en_bad = 0

* supply current, EN falling at 0.5 us from the running buffer
* The first 10 us after EN falls are left out: the clamps discharge the bias lines then.
set en_idd = 0
foreach en_level 0 $en_mid $en_vdd
  alter vin dc = $en_level
  alter @ven[pulse] = [ $en_vdd 0 0.5u 1n 1n 1 2 ]
  tran 10n 30u
  meas tran en_on avg i(vsupply) from = 0.2u to = 0.45u
  meas tran en_off avg i(vsupply) from = 10u to = 30u
  let en_on_ua = -1e6 * en_on
  let en_off_ua = -1e6 * en_off
  echo "EN low, input $en_level V: $&en_off_ua uA (running before: $&en_on_ua uA)"
  if en_on_ua < 50
    set en_bad = 1
  end
  if abs(en_off_ua) > $en_idd
    let en_x = abs(en_off_ua)
    set en_idd = $&en_x
  end
  destroy all
end

* OUT leakage, OUT forced, INM on OUT as in unity gain
alter vin dc = $en_mid
alter rforce = 1
set en_leak = 0
foreach en_level 0.1 $en_mid $en_top
  alter vforce dc = $en_level
  alter @ven[pulse] = [ $en_vdd 0 0.5u 1n 1n 1 2 ]
  tran 10n 30u
  meas tran en_force avg i(vforce) from = 10u to = 30u
  let en_leak_na = 1e9 * en_force
  echo "EN low, OUT forced to $en_level V: $&en_leak_na nA into OUT"
  if abs(en_leak_na) > $en_leak
    let en_x = abs(en_leak_na)
    set en_leak = $&en_x
  end
  destroy all
end

* OUT capacitance, the load removed, at the operating point with EN low
* The row reads the OUT pin with INM held at the same level. With INM on OUT, as in unity gain, a
* neighbour on the same node also sees the pairs' gates; that figure is printed beside it.
alter cl = 1e-18
alter ven dc = 0
alter vforce ac = 1
set en_cap = 0
set en_cap_loop = 0
foreach en_level 0.1 $en_mid $en_top
  alter vforce dc = $en_level
  alter vhold dc = $en_level
  * 1: INM held, 0: INM on OUT
  foreach en_hold 1 0
    if $en_hold = 1
      alter rloop = 1e12
      alter rhold = 1
    else
      alter rloop = 1
      alter rhold = 1e12
    end

    * 1 MHz to 20 MHz in 1 MHz steps: the first and last points are the two read
    ac lin 20 1e6 20e6
    let en_c_pf = -1e12 * imag(i(vforce)) / (2 * pi * real(frequency))
    let en_c1 = real(en_c_pf[0])
    let en_c20 = real(en_c_pf[19])
    echo "EN low, OUT at $en_level V, INM held $en_hold: $&en_c1 pF at 1 MHz, $&en_c20 pF at 20 MHz"
    if en_c1 < 0 or en_c20 < 0
      set en_bad = 1
    end
    let en_x = max(en_c1, en_c20)
    if $en_hold = 1
      if en_x > $en_cap
        set en_cap = $&en_x
      end
    else
      if en_x > $en_cap_loop
        set en_cap_loop = $&en_x
      end
    end
    destroy all
  end
end
alter rloop = 1
alter rhold = 1e12
alter vforce ac = 0
alter ven dc = $en_vdd
alter rforce = 1e12
alter cl = 2p

* wake-up: EN low for 1 us and for 100 us, then rising in 1 ns
* The time runs from the middle of EN's edge until OUT last leaves 1 mV of its level 20 us later.
set en_wake = 0
foreach en_level 0.3 $en_wake_top
  alter vin dc = $en_level
  foreach en_low 1e-6 100e-6
    alter @ven[pulse] = [ $en_vdd 0 0.5u 1n 1n $en_low 1 ]
    let en_rise = 0.5e-6 + 1.5e-9 + $en_low
    let en_stop = en_rise + 20e-6
    let en_end = en_stop - 1e-6
    tran 10n $&en_stop 0 20n
    meas tran en_final avg v(out) from = $&en_end to = $&en_stop
    let en_error = abs(v(out) - en_final)
    let en_settled = 0
    meas tran en_settled when en_error = 1e-3 cross = last from = $&en_rise to = $&en_stop
    let en_us = 1e6 * (en_settled - en_rise)
    let en_follow = abs(en_final - $en_level)
    echo "wake-up at $en_level V after $en_low s low: $&en_us us, OUT $&en_final V"
    if en_settled <= en_rise or en_follow > 0.01
      set en_bad = 1
    end
    if en_us > $en_wake
      set en_wake = $&en_us
    end
    destroy all
  end
end

if $en_bad = 0
  echo "idd_off_ua = $en_idd"
  echo "out_leak_na = $en_leak"
  echo "out_cap_pf = $en_cap"
  echo "out_cap_loop_pf = $en_cap_loop"
  echo "wake_us = $en_wake"
else
  echo "enable: no figures, a case was not sane (buffer dead before EN fell, a negative capacitance, or OUT never settled near its input)"
end
.endc

.end
