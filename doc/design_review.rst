Rutlev design review
====================

The plan was reviewed before design work by reading it against the Rutlev specification and working
concrete cases by hand. A second review of the plan added case S1. A review of the first whole circuit, made
by running its benches and reading the waveforms, added cases C1 to C6. Each row gives the failing case, how
serious it was, what was done, and the run or test that covers it now. Figures of R1 to S1 are from the
schematic; C1 to C6 say which view each comes from. The fixes of C1 to C6 resize devices, change one
resistor's material and add bypass capacitors inside the bias. None adds a block, a current branch or a trim
step, so none was taken to a separate review of the architecture. Building the real-number model and its bench
added cases B1 to B7; their figures come from the model bench in the sign-off run of commit 2b513c6 and
from ``make datasheet`` at commit 6307bce, with rutlev_input extracted. A review of the plan for better offset
and flatness added cases E1 to E3. Their fixes degenerate the summing stage, give the P tail, the N tail and
the output load their own gate references and move the trim levels, which changes the ports of rutlev_sum
and rutlev_out, so their figures come from the sign-off run of commit e2c4493 (input stage extracted) unless a
row names another run. A review of that circuit, by operating points at five corners, waveforms and a reading
of every comment, added cases G1 to G5. Their fixes shrink the gate references, lower the output load's
current, widen the P tail and redraw the input stage's tails, and their figures come from the sign-off run of
commit a8237ca (input stage extracted) unless a row names another run. Case E4 was taken up with the EN pin,
and case V1 came from runs of the buffer driven past either rail; their figures come from the sign-off run of
commit 61c4b61 (input stage extracted) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Like edges not aligned, and a native diode with no current moves nothing: gm ratio near 2.0 at every
       code at tt.
     - Serious
     - N_zero aligned with P_full and N_full with P_zero. A standing current Ik = 40 uA (twice the tail)
       always flows in the diode, so its shift exists at N_zero and follows the code.
     - ``make crossover`` (recorded in the crossover record) and the gm_ratio rows of the openloop bench.
   * - R2
     - The model centred each sigmoid on the full-current edge, halving gm at the edges.
     - Serious
     - Each pair's logistic is centred at its half-gm input, with the centre and width of the N pair fitted
       per code from DC gm sweeps of rutlev_input at every code. The model bench prints the error within
       0.1 V of either rail beside the largest: 1.6 % to 4.8 % over the six corners.
     - model_agreement at every corner; ``tests/test_model.py`` (the fit recovers known centres and widths).
   * - R3
     - Two trim levels outside the transition could not rank codes, and ties leaned to the dead zone.
     - Serious
     - Levels V_x - d, V_x, V_x + d, relative standard deviation as the spread, ties within 0.005 go to the
       higher code. The levels were 1.9, 2.1 and 2.3 V, and are 1.9, 2.3 and 2.7 V since the wider transitions
       of case E3.
     - Selection tests in ``tests/test_trim.py`` (both orders, ties inside and outside 0.005), and the trim
       table that every bench prints.
   * - R4
     - UGB budget covered only the flats, so a 25 % dip at slow_cold fell below 8 MHz.
     - Serious
     - Output stage gm of 1.3 mS. The lowest UGB at tt is 19.4 MHz and over the six corners 15.3 MHz (ff with
       high passives), in the sign-off run of commit e2c4493 (extracted input stage).
     - unity_gain_bandwidth and phase_margin at every corner.
   * - R5
     - Trim range lopsided, so passive crossings ran out of codes.
     - Serious
     - Units of two 1/8 native fingers, typical code 5, codes 2 to 12 over the passive crossings. Since case
       E3 the fingers are 1/9 and the codes run from 3 to 13.
     - ``make crossings`` (openloop), recorded in the failure notes.
   * - R6
     - Temperature compensation acted on the wrong edge, so N_zero drifted -2.5 to -5 mV/K.
     - Serious
     - The standing current gives N_zero an overdrive term that the beta multiplier lifts with temperature.
     - Edge drifts in the crossover record, gm_ratio_held at slow_cold and fast_hot.
   * - R7
     - Start-up figure read 0 for a dead bias whose final value is near 0 V.
     - Serious
     - The figure is 1000 when VBN or VDD - VBP is low at the end, and max(0, t) over the four lines.
     - startup row, and the planted start-up fault. In the sign-off run of commit e2c4493 it fails the row at
       all twelve points (six corners, both ramps): ten read 1000 (a dead bias), and fast_hot and
       ff_hot_low_supply with the 1 ms ramp read 25 us and 68 us.
   * - R8
     - A failed operating point falls back to a transient and prints the figures of a saturated amplifier.
     - Serious
     - After every operating point the openloop bench checks OUT within 10 mV of VDD/2 and the supply current
       in range, and prints no figures otherwise.
     - ``tests/test_openloop_servo.py`` runs the bench with its servo cut and expects no figures.
   * - R9
     - Planted circuit fault (wider units) was absorbed by the trim.
     - Serious
     - The planted fault moves unit 0's switch from its source to S, shorting the diode at every code.
     - The unit0_switch_on_s fault entry, failing gm_ratio_typical.
   * - M1
     - One VBP line sets the P tail and the output load.
     - Minor
     - Every VBP device is a multiple of one unit (W = 16, L = 2) at about 0.2 V overdrive. Since case E1 the
       output load has its own gate, VBO, at about half that overdrive.
     - The output range in the datasheet, where the open-loop gain holds 65 dB (the swing bench), and the
       output load's margin in the headroom record.
   * - M2
     - A servo that opens above 1 Hz still loops at low frequency.
     - Minor
     - A = v(OUT)/(v(INP) - v(INM)), gain read at 10 Hz, servo time constant 1e9 s.
     - openloop bench.
   * - M3
     - Seventeen reloads per run would cost an hour of CPU in CI.
     - Minor
     - Codes set with ``alter`` on the TRIM sources, temperature with ``option temp``, no reset.
     - Every bench's run time (about 12 s for openloop).
   * - M4
     - A 4 x 4 diode array cannot centre the single-unit segments.
     - Minor
     - Each unit is two fingers, for a 4 x 8 array, with each unit's fingers point-symmetric about the
       array's centre.
     - The centroid table that ``layout/rutlev_input.py`` prints, in the layout record.
   * - M5
     - 50 mV steps miss VDD and VDD - 0.1 V.
     - Minor
     - 66 equal steps to VDD plus 0.1 V, VDD - 0.1 V, 0.5 V and VDD - 0.5 V.
     - openloop bench.
   * - M6
     - Supply current taken at each trim level instead of over input levels.
     - Minor
     - Trimmed code, ten input levels, largest average over the last microsecond.
     - idd bench.
   * - M7
     - P-pair drain headroom at input 0 V is tightest at fast_hot.
     - Minor
     - Budgeted there. Since case E1 the mirror keeps at least 0.16 V above its Vdsat and the P pair at least
       0.37 V, with the input at 0 V at the three headroom corners.
     - ``make headroom``, case 1.
   * - S1
     - ss with low passives, trimmed at 27 C and 3.3 V, ran the trim to its last code with the spread still
       falling (code 15 with 1/10 units).
     - Serious
     - Unit strength raised to 1/8, so that ss with low passives picked code 12 and ff with high passives
       code 2. Since case E3 the units are 1/9 and the codes are 13 and 3. The three crossings are kept as
       corners of the project's configuration.
     - Corners ss_low_passives, ff_high_passives and ff_hot_low_supply in the sign-off configuration.
   * - C1
     - Only openloop had run at the crossings outside the sign-off corners. Settle, idd, startup and
       function had never run there.
     - Minor
     - All five benches ran at all eleven crossings, first on the schematic (commit 83de920) and again on the
       final circuit with the extracted input stage (commit e403169). Every figure met its row both times.
     - ``make crossings``, recorded in the crossings record with the command and commit.
   * - C3
     - ff, 70 °C, 3.27 V, 24 mismatch samples trimmed at 27 °C and held: held gm ratios from 1.26 to 2.06,
       one sample above 2.0. N_zero − P_full drifted +1.5 mV/K at tt with the code held, twice the budget.
     - Serious
     - The beta multiplier's resistor is now n-diffusion (+0.14 %/K) in place of high_po (+0.05 %/K), so
       the overdrives rise less with temperature. The held drift came to +0.35 mV/K at tt, −0.05 at ss and
       +0.70 at ff (schematic), and 50 samples at the hot crossing gave a worst of 1.928 and 50 at
       slow_cold 1.680, none above 2.0 (extracted). One attempt, recorded in the failure notes. Since case
       E3 the drift with each process's own code is +0.11 mV/K at ss, +0.40 at tt and +0.47 at ff, within the
       0.7 mV/K budget (``make crossover`` at commit e2c4493), and the worst of 50 samples is 1.448 at the hot
       crossing and 1.451 at slow_cold (``make mismatch-held`` at commit e2c4493).
     - ``make mismatch-held`` (50 samples at ff_hot_low_supply and slow_cold), recorded in the crossings
       record; gm_ratio_held at every corner.
   * - C4
     - Offset sigma 6.87 mV at 0.5 V and 6.54 mV at VDD - 0.5 V at tt against the 3 mV stretch rows.
     - Minor (stretch)
     - Shares found from the kit's threshold mismatch: the input pair about 4.3 mV, the summing mirror
       3.5 mV and the summing sources 2.9 mV at 0.5 V. Three attempts (larger mirror and sources, then the
       pairs too, then the sources alone) cut sigma to as little as 3.2 mV but each cost phase margin or
       moved the trim's choice, so none was kept. Case E2 then met both rows by degeneration.
     - offset_sigma_low and offset_sigma_high (stretch, 50 samples); the attempts are in the failure notes.
   * - C2
     - Phase margin 81° to 86° at every corner while the lowest UGB was 9.96 MHz (ff with high passives),
       24 % above the 8 MHz floor.
     - Minor
     - Cc cut from 22 x 22 um (0.98 pF) to 19 x 19 um (0.73 pF) and Rz raised from 3.3 to 4.3 kohm, at the
       same supply current. Lowest UGB 13.4 MHz and lowest phase margin 75.0° over the sign-off corners
       (extracted, sign-off run of commit 2b513c6). After case E2 they are 15.3 MHz and 66.8°.
     - unity_gain_bandwidth and phase_margin at every corner; ``make crossings``.
   * - C5
     - slow_cold settling: a 0.3 mV tail decaying with a 125 ns time constant, inside the 0.5 mV band but
       using 60 % of it.
     - Minor
     - The tail was not in the signal path. An output step kicked PCASCODE, VCP and VCN by 22 to 44 mV
       through the cascodes' gate capacitance, and their 2.5 uA bias legs restored them slowly. A 0.52 pF MIM
       on each line cut the tail at 150 ns from 0.20 to 0.22 mV to 0.04 to 0.07 mV (extracted, slow_cold),
       and it is 0.11 mV at ff with high passives, the slowest corner. Start-up rose from 1.4 us to 3.4 us,
       against 10 us.
     - ``make settle-tail``; settling and startup at every corner.
   * - C6
     - The rows that the specification takes on the extracted layout were judged on the schematic, because
       rutlev_input was not drawn.
     - Serious
     - rutlev_input is drawn by ``layout/rutlev_input.py`` and passes DRC and LVS. Both configurations
       simulate its extracted netlist. The schematic-against-extracted table is in the README.
     - signoff/rutlev_input.toml (drc, lvs, pex, gm_ratio_held) and every row of signoff/rutlev.toml.
   * - B1
     - The model took each pair's gm at its drains. The P pair delivers only 0.88 to 0.96 of its drain current
       into O1 (the N pair 0.99), and at tt each fold lags by 7° to 10° at the unity-gain frequency. The model read
       the flats up to 7 % high and, with no lag, gave half the transistors' closed-loop bandwidth at high
       codes.
     - Serious
     - Each pair's share of the current into O1 is fitted against a sweep with O1 held, and each fold's pole
       (120 MHz to 240 MHz) from an AC run of the pairs into the held O1. At tt the model then trims to the
       transistors' code, 5.
     - model_agreement at every corner; ``tests/test_model.py`` (the fit recovers known shares and poles, and
       the model's UGB matches its own equations within 0.5 %).
   * - B2
     - The testbench changed INP and INM at the instants of the model's update. Icarus delivered them apart,
       a 1.65 V input for one step kicked the integrator by 1.25 mV, and its slow leak then ramped OUT. The
       measured gain moved by up to 0.3 % with the order of the levels.
     - Minor
     - The testbench changes its inputs half a step away from the model's updates.
     - ``tests/test_model.py`` (the model's UGB against its equations); the same level measured after
       different histories gives the same UGB to 2e-6.
   * - B3
     - The bias block's start-up loop sent every DC sweep point into gmin stepping, so the 32 gm sweeps of a
       corner took 230 s.
     - Minor
     - The pair sweeps run with the bias lines and O1 held at the whole chain's operating point, which
       model/stages.sp finds first. The block runs of a corner take about 80 s.
     - The model bench at every corner.
   * - B4
     - The N pair turns on faster at its foot and saturates more slowly at its shoulder than a logistic, and
       the fit leaves up to 9 % of the total gm there. This is most of the remaining UGB error.
     - Minor
     - Kept, because the logistic is the model's form. The largest UGB error is 6.4 % to 9.0 % over the six
       corners, the worst 9.0 % at ss with low passives, at 2.15 V. After case E3 it is 6.3 % to 8.3 %, the
       worst at ss with low passives, at 1.75 V (sign-off run of commit e2c4493). After cases G1 to G3 it is
       5.8 % to 8.0 %, the worst at ss with low passives, at 1.80 V (sign-off run of commit a8237ca).
     - model_agreement at every corner, with the per-level table that the bench prints.
   * - B5
     - ``make layout`` wrote time stamps into the GDS, so every redraw changed the file that sign-off hashes and
       the datasheet took the last sign-off run for a stale one.
     - Minor
     - The GDS is written without time stamps, so a redraw is the same file.
     - ``make datasheet``, which checks the sign-off run's input hashes.
   * - B6
     - The model's testbench walked toward each crossing assuming a slope of the gain. Near its -3 dB point
       the model's closed loop at ff with high passives falls too slowly for that walk, which stopped short,
       so ``tester/trim.py --model`` failed there with no bracketed bandwidth.
     - Minor
     - The testbench steps by 1.5x until the gain falls through its target, then bisects five times on a log
       scale, for the open loop as well. The open-loop figures moved by less than 0.04 %.
     - ``make datasheet`` (the tester on the model at all six corners); ``tests/test_model.py``.
   * - B7
     - The model's trim picks the transistors' code at tt, fast_hot and ff at 70 °C and 3.27 V, one code
       higher at slow_cold and ff with high passives, and three higher at ss with low passives. There the
       model's spreads at codes 12 to 14 lie within 0.9 % of each other, against the transistors' least at
       code 10 and tie at 11.
     - Minor
     - Kept and printed. The model's gm ratio at its own code passes at every corner (1.16 to 1.33), and the
       part is trimmed on silicon, not on the model. The cause beyond the logistic's shape (B4) was not
       looked for. After case E3 (``make datasheet`` at commit 944ee50) the model picks the transistors' code
       only at ff at 70 °C and 3.27 V, one higher at tt, fast_hot and ff with high passives, and two higher at
       slow_cold and at ss with low passives, where it runs to code 15 with its spread still falling. Its gm
       ratio at its own code still passes everywhere (1.11 to 1.38). After cases G1 to G3 (``make datasheet``
       at commit 3f207e5) it picks the transistors' code at fast_hot, ff with high passives and ff at 70 °C
       and 3.27 V, one higher at tt and slow_cold, and three higher at ss with low passives (15 against 12),
       with its gm ratio at its own code 1.06 to 1.20.
     - The transistor and model codes side by side in the README and the datasheet (``make datasheet``).
   * - E1
     - With the input at 0 V the summing mirror sat 12 mV below its Vdsat at fast_hot (19 mV and 51 mV above it
       at ff_hot_low_supply and tt), and a mirror at a quarter of its W/L for less offset would not fit under
       O1 (0.87 V at fast_hot) with its cascode.
     - Serious
     - The mirror has four times its W/L on twice its area (W 34, L 1.4) and 0.19 V of degeneration, the cascodes
       are twice as wide, and the VCN leg lifts the mirror drains to about 0.52 V. The output load has its own
       gate at half the VBP overdrive. Every row of the headroom table holds: the mirror keeps 0.16 V to 0.19 V,
       the cascode under O1 0.17 V to 0.35 V, the N pair at VDD 0.69 V and the output load at VDD - 0.25 V
       0.12 V (extracted input stage).
     - ``make headroom``, the operating point of every device at the headroom cases, in the headroom record.
   * - E2
     - Cutting the offset by area and overdrive lowered the mirror's pole and the phase margin, and moved the
       trim's code at tt.
     - Serious
     - The pairs have six times their first area at the same W/L. The mirror and the sources are degenerated
       by about 0.2 V with W 2.85 um high_po. The mirror has twice its first gate area at four times its W/L
       (case E1), and the sources twice theirs (L 4 in place of 2) with their gate from a replica on a VBN
       unit. The trim was rerun at all six corners. Cc and Rz were kept, because the lowest UGB is 15.3 MHz
       and the lowest phase margin 66.8° (over 12 MHz and 60°). Offset sigma is 2.32 mV at 0.5 V and
       2.16 mV at VDD - 0.5 V, from 6.87 mV and 6.54 mV. Bypass capacitors across the mirror's resistors were
       tried and dropped (failure notes).
     - offset_sigma_low and offset_sigma_high, phase_margin and unity_gain_bandwidth at every corner;
       ``make offset-shares`` gives each group's share (offset record).
   * - E3
     - The N transition was 552 mV wide against the P transition's 326 mV (tt, code 5), which left a hump
       and a dip and a gm ratio of 1.257. The pair's body effect was not the cause.
     - Serious
     - The DC gm sweep splits the N width into the pair's Vgs step (233 mV), the diode's (156 mV) and the
       tail's rise (163 mV). The P tail is degenerated by 0.22 V (n-diffusion, with a replica gate), which
       widens the P transition toward the N one. The N tail runs at a quarter of the VBN overdrive, Ik's
       source is twice as long, and the trim levels moved to 1.9, 2.3 and 2.7 V, where the trim chooses the
       flattest code or the next one over process and passives. The gm ratio at tt is 1.144 after trim,
       and the trimmed codes run from 3 (ff with high passives) to 13 (ss with low passives). At tt the N
       width is now 539 mV (261, 166 and 112 mV) and the P width 468 mV (``make crossover`` at commit
       e2c4493). Three attempts, in the failure notes.
     - gm_ratio_stretch and gm_ratio_typical at tt, gm_ratio_held at every corner; ``make crossover``
       (the width split in the crossover record).
   * - G1
     - The supply current rose from 237 uA to 310 uA at tt and reached 425 uA at ss with low passives. Each
       new gate reference took a whole VBN unit or three, and the output load 124 uA.
     - Serious
     - The P tail's replica, the summing sources' replica and their feeds run at 5 uA, the output load at
       about 90 uA from the same three-unit diode. The N tail's diode stays at 10.4 uA on two tail fingers,
       because at 5.2 uA a kick on VBNT lingered and the steps near VDD settled in 148 ns. A one-unit VBO
       diode was dropped for the model's sake (failure notes). The supply current is 267 uA at tt and
       365 uA at worst (ss with low passives), the lowest UGB 15.28 MHz and the lowest phase margin
       62.0° (fast_hot), the settling 109 ns at worst.
     - supply_current_budget (at most 270 uA at tt) and supply_current_corners (at most 400 uA at every
       corner) on the idd bench; settling and function_corners at every corner; ``make settle-tail`` prints
       the replicas' gate lines after each step.
   * - G2
     - With the input at VDD/2 the P tail sat under 0.1 V of saturation at every corner, and below it at ss
       with low passives, where its current fell before the N pair turned on. The headroom record had no
       case at VDD/2, none with OUT at 0.2 V and no ss with low passives.
     - Moderate
     - The P tail's knee is the P pair's hand-over, so it cannot stay saturated to the N pair's turn-on: the
       knee falls 216 mV to 425 mV below it. The DC sweep shows that the knee does cost flatness at
       slow_cold and at ss with low passives, where the lowest gm lies between knee and turn-on. The tail
       is twice as wide (W 64), which moved the knee up 50 mV to 70 mV and, in scratch DC sweeps of the
       schematic, took the gm ratio there from 1.256 and 1.252 to 1.208 and 1.200 with tt unchanged (1.210
       and 1.200 extracted, in the tail knee record). The headroom record has the new cases and corner, and
       names the devices in triode by design. At VDD/2 the P tail keeps 83 mV, 50 mV and -47 mV at tt,
       slow_cold and ss with low passives, under the 0.1 V bound, and the output driver at OUT = 0.2 V keeps
       44 mV to 70 mV, inside the output range that the open-loop gain sets.
     - ``make headroom`` (cases 4 and 5, the headroom record) and ``make tail-knee`` (the tail knee record),
       at commits a8237ca and 3f207e5; gm_ratio_held at every corner.
   * - G3
     - The N tail and its diode sat 27 um apart in different rings at 55 mV of overdrive, the P tail's
       replica 8.5 um from it, and the replica resistor string's centroid 1.5 um and 2.25 um off the tail
       resistor's.
     - Serious
     - Each tail shares one row with its reference at the same finger size, with a common centroid (offsets
       0.000 um as drawn), and the five resistor strips read XRPTA XRPTB XRPT XRPTC XRPTD. Redrawing found
       the N tail, its diode and Ik fed through li on the tap rings; every source current now runs on met2
       rails (failure notes). The held gm ratio under 50 mismatch samples is 1.357 at worst (slow_cold),
       from 1.451.
     - signoff/rutlev_input.toml (drc, lvs, pex and its row at three corners); ``make mismatch-held``
       (crossings record); the layout note.
   * - G4
     - Comments and failure notes that the circuit contradicted: the mirror's area, the sources' gm, the
       pairs' share of the offset, the code range, the drift, the bias legs' currents and cascode sizes, and
       the dropped mirror.
     - Minor
     - Each comment now states the circuit's own figure (the VCN and VCP legs at 2.6 uA and 2.3 uA, the
       mirror at four times the W/L on twice the area, the sources at about half the gm, 1/sqrt(6) = 0.41 of
       the pairs' offset, codes 3 to 13, the VCN and VCP diodes), and the failure notes say that the W 34,
       L 1.4 mirror is the one in the circuit and that twice the area gives 0.71 of the sigma.
     - Read against the circuit, comment by comment; the headroom record gives each device's current.
   * - G5
     - ngspice gives a fully-on 5 V NMOS a negative channel noise, so every trim switch that is on reads nan
       and drops out of a .noise total.
     - Minor
     - The datasheet's noise section says so, states figures with those switches' channel noise taken as
       zero beside the kit's own sums, and now integrates to 10 MHz as well as 1 MHz, because the
       closed-loop bandwidth lies near 20 MHz. At tt the input noise from 10 Hz to 10 MHz is 97.0 uV rms at
       0.5 V and 108 uV rms at VDD - 0.5 V (36.7 and 44.6 uV rms to 1 MHz).
     - ``make datasheet`` at commit 3f207e5 (noise section); ``tests/test_characterise.py`` (the
       switches' channel noise taken as zero, a positive one kept).
   * - E4
     - A disabled buffer on the shared ADC input loaded the active one: Cc reached ground through Rz and
       the clamped O1, 0.84 pF in the plan. With Rz switched, the output load of W 396 still left
       0.27 pF to 0.33 pF on OUT (tt), most at VDD - 0.1 V, from its drain junction and gate overlap.
     - Serious
     - A switch in series with Rz, on Cc's side, lets Cc float while EN is low, and the output load is
       W 264 with its diode W 100 (the same ratio). OUT presents at most 0.254 pF at every corner with INM
       held, and 0.40 pF to 0.42 pF with INM on OUT, where the pairs' gates add to it. The phase margin
       beside a disabled neighbour is in the EN modes record.
     - enable_out_capacitance at every corner (enable bench); ``make enable-modes`` (the openloop bench
       with a disabled Rutlev on OUT at every corner, EN modes record).
   * - V1
     - With the input driven 0.3 V below VSS through 10 kohm, O1 pinned at VDD and Cc took on about
       1.5 V of extra charge, so OUT was back within 1.6 mV 202 ns after the input returned to VDD/2 at tt
       and 293 ns at ff with high passives.
     - Moderate
     - A PMOS from O1 to VSS, gate at VSS, n-well on VBO, W 30 and L 0.7, catches O1 about 0.4 V above its
       running level: 97 ns to 140 ns at five corners. At ff with high passives 180 ns is left, a Miller slew
       at the lowest current over the largest Cc. Cc 20 % smaller and summing sources 25 % stronger did not
       reach 150 ns without loss on another row, so that corner stands in the pending list (failure notes).
       The clamp leaks most at fs and 70 °C, where the DC gain falls to 73.7 dB and the tracking error rises
       to 1.02 mV, within their rows (crossings record).
     - overload_recovery at every corner (overload bench), pending at ff with high passives; ``make
       crossings`` at commit ff7efa9 (the clamp's leak at fs).

Diode arrangement
-----------------

The review left open whether a thick-oxide diode would do better than the native one. We compared them with
a DC gm sweep of rutlev_input at tt, with ideal 10 uA references in place of rutlev_bias, Ik = 40 uA, every
code at 27 °C and the best code held at 0 °C and 70 °C. The thick-oxide runs replaced each native finger with
an nfet_g5v0d10v5 of W = 8, L = 1 or W = 4, L = 2. These scratch decks are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Diode unit
     - Best code at 27 °C
     - gm ratio at 27 °C
     - Held at 0 °C
     - Held at 70 °C
     - N_zero - P_full drift
   * - Native, two 1/8 fingers
     - 5
     - 1.28
     - 1.37
     - 1.35
     - -1.4 mV/K
   * - Thick oxide, two 8/1 fingers
     - 15 (end of range)
     - 1.22
     - 1.71
     - 1.42
     - -3.7 mV/K
   * - Thick oxide, two 4/2 fingers
     - 15 (end of range)
     - 1.72
     - 3.17
     - 1.19
     - -3.4 mV/K

The thick-oxide diode's threshold dominates its shift, so the code moves N_zero by only 0.2 V to 0.5 V over
the whole range and the best code sits at its end. Its threshold also drifts against the P side. We keep the
native diode with a standing current. With the real beta multiplier the native drift changes sign
(+1.5 mV/K at tt then, +0.40 mV/K with tt's code in the crossover record of commit e2c4493), because the bias
lifts the diode's overdrive with temperature.
