Design review findings
======================

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below came with a failing case. We
keep the fix and the test or run that covers it, and say whether that test has
run. R9 and R10 came from a second reading of the plan and were checked
against the first cut by simulation.

The figures of R1 to R10 are the first cut's, from the schematic (kind
models, netlists from xschem), from ``signoff run signoff/brimatch.toml`` on
commit 1bf0893 or from ``signoff sim signoff/brimatch.toml BENCH --corner
CORNER`` where a single bench was rerun after a fix. Where a later finding
replaced a fix, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - IDLE droops 100 mV on 5 pF during a 5 ns pulse and returns to OUT
       unequally through N and P, an INL near 0.1%.
     - high
     - C_IDLE is 20 pF (four MIM units in idle_buffer). Node N carries a
       padding MOS capacitor (XCPAD in pump_core) to be set from the
       extracted C_P and C_N. The driver overlap target is 0 to 20 ps,
       equal within 10 ps on both pairs.
     - The pump bench prints idle_step_pos_mv, idle_step_neg_mv and the
       slope of each half (slope_neg_fc_per_ns, slope_pos_fc_per_ns). The
       extracted slope comparison waits for the drawn core.
     - Run at all three corners. V(IDLE) - V(OUT) peaks at -37.8 and
       +35.7 mV at tt, which holds OUT's own 10 mV step on the 47 pF shunt
       as well. The halves' slopes are 100.15 and 100.13 fC/ns at tt,
       101.23 and 100.92 at slow_cold, 98.97 and 99.51 at fast_hot.
       Extracted check not built.
   * - R2
     - At power-up the loop turns the source off below the range, so OUT
       stays at 0 V.
     - high
     - A clamp in match_ota (XM15 to XM19) compares OUT with VR = VDD/11
       and pulls PGATE down below about 0.3 V. Replaced by the bounded
       floor and ceiling of R12.
     - startup bench (rise_us, timed on the 470 pF capacitor) and the clamp
       bench (least source current for OUT from 0 to 0.5 V with the OTA
       offset at 0 and at +-10 mV, row startup_clamp), every corner.
     - Run at all three corners. The first cut missed the 10 us row at
       slow_cold (10.13 us), see the design failures. With the clamp reading
       the sensed OUT, 0.33 to 0.57 us. The clamp bench reads at least
       97.5 uA.
   * - R3
     - The loop bench broke the Miller path together with the loop.
     - high
     - match_ota has a sense port INP and a Miller port CC. brimatch ties
       both to REP and brimatch_open brings them out separately.
     - The loop bench breaks at SENSE alone and prints crossover_mhz. The
       fault miller_to_vss moves CC to VSS and must fail
       loop_phase_margin. benches/step.sp steps a 10 mV offset in series
       with SENSE at 0.5, 1.5 and 2.5 V, outside CI.
     - Loop bench run at all three corners (margin 71 to 108 degrees,
       crossover 2 to 5 MHz). The fault is caught by signoff run. The step
       overshoot is below 0.05% at all three corners, as a margin above
       70 degrees predicts.
   * - R4
     - The model's mismatch equation had the wrong sign.
     - high
     - The sign is corrected in the plan. The model is not built yet.
     - The model bench against the signed mismatch curve.
     - Open, listed in signoff/pending.
   * - R5
     - OUT ripple reaches the main source through the OTA within the cycle.
     - high
     - match_ota reads OUT through XRS (435 kOhm) and XCS (6 pF), 2.6 us
       at typical and above 2 us at the low resistor corner. Resized for
       the resistor's temperature coefficient in R15.
     - Pump bench at tt, inl_pct within the 0.3% row.
     - Run at all three corners. inl_pct is 0.012% at tt, 0.086% at
       slow_cold and 0.206% at fast_hot.
   * - R6
     - Paired cycles hid the charge's history term.
     - medium
     - Each measured cycle follows four zero-error cycles, and the bench
       prints q5_after_plus_fc and q5_after_minus_fc.
     - tests/test_measure.py recovers a known history term. Pump bench.
     - Unit test passes. At tt the +5 ns charge is 497.0 fC after a +5 ns
       cycle and 505.0 fC after a -5 ns cycle, a history term of 8.0 fC
       (1.6% of full scale) that the zero-error cycles keep out of the
       linearity figure.
   * - R7
     - The replica branch is two noise cells, and VBN noise does not cancel
       at 1 MHz.
     - medium
     - The VBN filter is XRF (216 kOhm) with 10 pF, a 67 kHz corner, and a
       start-up bypass XMBY released by a power-on timer. Resized in R15,
       bypass release reworked in R13.
     - The noise bench prints every device's contribution at 1 MHz
       (benches/noise_post.py). The pump bench prints vbn_drift_uv.
     - Noise run at all three corners, 6.9 to 7.9 pA/rtHz. The cycle
       averages of VBN move by 172 uV across the measurement window at tt
       (372 uV at slow_cold, 539 uV at fast_hot), against the 40 uV of the
       test, which stays open in signoff/pending.
   * - R8
     - Current-cell headroom was a cold-corner number.
     - medium
     - Cells at gm/ID of at least 8 at 27 C with L = 2.5 um, steering
       switches under 30 mV.
     - The headroom bench prints V_DS - V_DSAT of the main and replica
       cells at both range ends, the switch drops and gm/ID, as project
       rows at every corner.
     - Run at all three corners. V_DS - V_DSAT is at least 0.23 V, the
       switch drops at most 28.3 mV, gm/ID 8.19 (sink) and 8.18 (source) at
       tt. The crossing corners are not run yet.
   * - R9
     - A failed clamp passes the startup row, and no bench measures the
       source below 0.5 V.
     - high
     - rise_us is timed on the 470 pF capacitor, and the clamp bench sweeps
       OUT from 0 to 0.5 V with an OTA offset of 0 and +-10 mV
       (row startup_clamp, at least 50 uA).
     - A test copy with the clamp's pull-down XM19 removed still keeps
       69.8 uA at tt and 55.3 uA at slow_cold, with +10 mV of offset. The
       loop alone holds the source on at OUT = 0 V in this design, so the
       lock-up of the case does not occur, and the row alone does not catch
       a removed clamp. The clamp of R12 adds rows on the largest current
       and on the sign of the first cycles' charge.
     - Held for the plan, covered. Run at all three corners.
   * - R10
     - Four zero-error cycles leave a residue in the sense filter and loop
       filter, which bends the measured curve.
     - high
     - Each measured charge is taken net of the zero-error cycle just before
       it (benches/pump_post.py). The sense filter's resistor is bypassed
       during power-on, so its capacitor starts at OUT, and the loop filter
       starts at 1.5 V through the kit capacitors' own initial condition.
     - tests/test_pump_sequence.py and tests/test_measure.py. Pump bench.
     - Held for the plan. Unit tests pass, pump bench run at all three
       corners. In a 1.26 us run at tt the zero-error cycles carried about
       -9.6 fC, and the first one after a -5 ns cycle 2 fC less in size,
       a residue that the subtraction removes (the pump bench notes).
