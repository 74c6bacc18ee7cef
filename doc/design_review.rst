Rutlev design review
====================

The plan was reviewed before design work by reading it against the Rutlev specification and working
concrete cases by hand. A second review of the plan added case S1. Each row gives the failing case, how
serious it was, what was done, and the run or test that covers it now. Figures are from the schematic.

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
     - Not built yet. The model will fit each pair's half-gm input and width per code from block sweeps.
     - model_agreement, pending until the model exists.
   * - R3
     - Two trim levels outside the transition could not rank codes, and ties leaned to the dead zone.
     - Serious
     - Levels V_x - d, V_x, V_x + d (1.9, 2.1, 2.3 V), relative standard deviation as the spread, ties
       within 0.005 go to the higher code.
     - Selection tests in ``tests/test_trim.py`` (both orders, ties inside and outside 0.005), and the trim
       table that every bench prints.
   * - R4
     - UGB budget covered only the flats, so a 25 % dip at slow_cold fell below 8 MHz.
     - Serious
     - Flats of 17 MHz at tt, output stage gm of 1.3 mS.
     - unity_gain_bandwidth and phase_margin at every corner.
   * - R5
     - Trim range lopsided, so passive crossings ran out of codes.
     - Serious
     - Units of two 1/8 native fingers, typical code 5, codes 2 to 12 over the passive crossings.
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
     - startup row, and the planted start-up fault (fails at tt and slow_cold).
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
     - Every VBP device is a multiple of one unit (W = 16, L = 2) at about 0.2 V overdrive.
     - Output swing from 0.2 V to VDD - 0.25 V in the summing and output stage runs.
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
     - Each unit is two fingers, for a 4 x 8 array.
     - Layout of rutlev_input, pending.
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
     - Budgeted there. The summing stage keeps its mirror at least 0.12 V above Vdsat with the P pair alone.
     - openloop at fast_hot, input 0 V.
   * - S1
     - ss with low passives, trimmed at 27 C and 3.3 V, ran the trim to its last code with the spread still
       falling (code 15 with 1/10 units).
     - Serious
     - Unit strength raised to 1/8, so that ss with low passives picks code 12 and ff with high passives
       code 2. The three crossings are kept as corners of the project's configuration.
     - Corners ss_low_passives, ff_high_passives and ff_hot_low_supply in the sign-off configuration.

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
(+1.5 mV/K at tt in the crossover record), because the bias lifts the diode's overdrive with temperature.
