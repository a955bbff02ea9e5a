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
     - The model takes eps = +(g_ds,p + g_ds,n) / I (V_REP - V_OUT) with
       the switch drops (doc/model.md).
     - The model bench against the circuit's signed curve (row
       model_agreement), and with SENSE 10 mV above REP (rows model_sign
       on the mean over the range, model_sign_least and model_sign_largest
       point by point, the model's change over the circuit's, 0.8 to 1.2),
       every corner.
     - Run at all three corners on commit df06841, extracted core. The
       model is within 0.0021 percentage points of the circuit, and its
       change for the offset is 1.001 to 1.003 times the circuit's, both
       negative. Point by point the ratio stays within 0.994 to 1.009 at
       all three corners (``signoff sim signoff/brimatch.toml model`` on
       commit a6abd1b).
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

Review of the first cut
-----------------------

A review of the first cut's netlists and waveforms found eight faults. Each
came with a failing case, and each has a row or a run now. Figures are from
the whole circuit with pump_core and match_ota extracted unless the row says
schematic, and the run that made them is named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11
     - IDLE is not restored within a cycle. At tt the +5 ns charge was
       497.0 fC after a +5 ns cycle and 505.0 fC after a -5 ns cycle, and
       IDLE returned with a time constant near 30 ns. The buffer gave at
       most 50 uA, 25 uA at the range ends.
     - high
     - idle_buffer's output mirrors are eight to one (L = 1 um), and two
       tail switches give the active input pair both tails at the range
       ends. XCPAD is a 2 by 6.8 um gate on N, set from the extracted C_P
       and C_N.
     - pump.history_fc (row history, at most 2.5 fC), the acquisition bench
       (rows acquisition_idle_error and acquisition_settle at 0.5 and
       2.5 V), the buffer bench's peak output current, and core_caps in
       signoff/pump_core.toml for C_N against C_P.
     - History met: 1.30 fC (tt), 1.53 fC (slow_cold) and 0.70 fC
       (fast_hot) in run A of the README. The acquisition rows miss IDLE -
       OUT (103.7 to 152.6 mV against 50 mV) and meet the settling (at most
       1.82 fC). The buffer gives 83 to 160 uA with IDLE 100 mV off OUT,
       not the 150 uA of the plan at every corner. C_N against C_P misses by
       0.3 fF. All listed in signoff/pending.
   * - R12
     - The start-up clamp drove the source to 4.45 mA at tt (3.60 mA at
       slow_cold, 4.99 mA at fast_hot) with OUT below 0.27 V, so UP alone
       outweighed DN in every cycle until the sensed OUT passed VR.
     - high
     - The clamp bounds the voltage that the OTA compares with. An NMOS
       follower holds the sensed OUT above VL and a PMOS follower below VH,
       each biased from a weak-inversion diode in a chain of eleven equal
       rhigh units (doc/match_ota.md).
     - Clamp bench rows startup_clamp (at least 50 uA), startup_clamp_max,
       ceiling_clamp_max and ceiling_return_max (at most 200 uA). Recovery
       bench rows recovery_first and recovery_first_cycles, from OUT at
       0.1 V and at VDD - 30 mV with DIV 2 ns ahead of REF.
     - Met at every corner in run A: 93.8 to 99.1 uA below the range,
       at most 104.3 uA above it and 116.9 uA on the way back, and the first
       cycle draws 66.5 fC or more from OUT after either rail.
   * - R13
     - VBN was still settling in the pump window, its cycle averages moving
       by 172 to 539 uV, 0.14 to 0.43% of the sink current.
     - medium
     - The power-on timer holds the bypass to about 0.9 us and a half-size
       dummy switch on STB_B takes back the bypass's charge. The pump bench
       holds OUT at 1.5 V until 0.9 us and alternates the sweep's signs.
     - Row vbn_drift (pump.vbn_drift_uv, at most 40 uV), every corner.
     - Missed, listed: 94.8 uV at tt, 67.6 uV at slow_cold and 150.2 uV
       at fast_hot in run A.
       VBN now starts the window settled and follows OUT's steps through
       the sink arrays' gate-drain capacitance. Three attempts are recorded
       in doc/design_failures.rst.
   * - R14
     - The overlap rows measured at VDD/2, where no switch conducts. In
       current the first cut's drivers break for up to 157 ps.
     - medium
     - The drivers bench reads each switch's channel current off DC tables
       of a bench copy of the switch, at OUT = 0.5, 1.5 and 2.5 V, and
       prints the excursion of P and N at each changeover (doc/switch_drivers.md).
       Three sets of make-before-break drivers met the hand-over but bent
       the charge curve, so the first cut's drivers stay.
     - Rows switch_make_p and switch_make_n (least overlap in current at
       least 0 ps), every OUT and corner. tests/test_drivers_post.py.
     - Missed, listed: the P pair breaks by up to 130.6 ps and the N
       pair by up to 160.5 ps (slow_cold, run A). doc/switch_drivers.md
       records the three attempts.
   * - R15
     - At ss, 3.0 V, 125 C the switch drops were 33.0 and 33.3 mV against
       30 mV. At fast_hot the sense filter gave 1.4 us against 2 us, the
       VBN corner sat near 120 kHz against 100 kHz, and Rz fell to about
       1/gm of the source array.
     - medium
     - Switches widened to 40 um (PMOS) and 10 um (NMOS). Sense filter
       650 kOhm with 6.8 pF, VBN filter 330 kOhm with 11 pF, both sized for
       rhigh at bcs and 125 C. Rz is a 3.7 kOhm rppd resistor, which moves
       little with temperature.
     - Filters bench rows sense_filter_tau (at least 2 us) and
       vbn_filter_corner (at most 100 kHz), headroom rows, every corner.
       Crossing run (doc/crossings.md).
     - Met at every corner and crossing: switch drops at most 26.8 mV
       (ss, 3.0 V, 125 C), sense filter at least 2.65 us and VBN corner at
       most 64.4 kHz (fast_hot, run A), loop margin at least 85.2 degrees.
   * - R16
     - OUT sat near 1.45 V when the window opened and reached 1.5 V only at
       its end.
     - low
     - The pump bench holds OUT at 1.5 V through a bench switch until
       0.9 us, and the sweep alternates signs so that no net current flows
       through the loop filter's resistor for long (doc/pump_bench.md).
     - Row out_mean (pump.out_mean_v, 1.49 to 1.51 V), every corner. The
       bench also prints the extremes of OUT in the window.
     - Met: 1.5007 V at tt, 1.5010 V at slow_cold and 1.5006 V at
       fast_hot in run A. The
       extremes, 1.488 to 1.528 V, include the 10.6 mV step that a 5 ns
       pulse leaves on the 47 pF shunt.
   * - R17
     - The sweep stepped by 1 ns, so a kink inside +-1 ns rested on three
       points.
     - low
     - The sweep adds +-0.25 and +-0.5 ns, fifteen points in all.
     - Pump bench, every corner. tests/test_measure.py checks that a 1%
       kink at zero gives an INL of 0.29% through the fifteen points.
     - Run at every corner. inl_pct is 0.102% at tt, 0.096% at
       slow_cold and 0.119% at fast_hot with the fifteen points (run A).
   * - R18
     - The mismatch rose at 0.5 V to -0.19% at tt and -0.41% at fast_hot,
       against under 0.01% from 1.0 V up.
     - low
     - Cause: the first cut's clamp pair still conducted at 0.5 V when hot
       and held REP 30 to 73 mV above OUT. The bounded clamp of R12 acts
       through a follower's source and leaves the sensed OUT within
       0.9 mV of OUT.
     - Mismatch bench, every corner. Written up in doc/match_ota.md.
     - Met: the worst mismatch over the range is 0.009% (tt), 0.007%
       (slow_cold) and 0.023% (fast_hot) in run A.

Review of the repaired design
-----------------------------

The repaired design (the clamp, filters and drivers above, the buffer with
its ten-to-one output mirrors, and both drawn cells) was read by a reviewer
who had no part in it and had only the specification and the design, hunting
faults at the limits and mode changes. The figures in the failing cases are
the reviewer's, from ``signoff sim`` runs of the benches and of short decks
of its own at the corners named, on the schematic of idle_buffer and the
extracted pump_core.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R19
     - With OUT held at a range end, ten 21 ns pulses move IDLE - OUT to
       75.2 mV at 0.5 V and -66.7 mV at 2.5 V at tt, 89.9 mV at ss, 3.0 V,
       125 C. The buffer's Gm at the range ends is 1.0 to 1.35 mS, where
       the 50 mV row needs about 2.5 mS.
     - medium
     - None yet. Seven attempts on the output mirrors and tails are
       recorded in doc/design_failures.rst. What remains is a class AB
       output whose current is not bounded by the tails.
     - The acquisition bench, rows acquisition_idle_error at 0.5 and
       2.5 V, every corner.
     - Missed, listed (acquisition_idle_error).
   * - R20
     - IDLE sits 8 to 11 mV from OUT at the range ends with no pulse
       (+9.4 mV at 0.5 V, -9.7 mV at 2.5 V, tt), a third of the 25 mV
       excursion budget. buffer_break_dc reads across the break inductor,
       which is a short at DC, so it cannot see this.
     - low
     - None yet. The offset follows the output mirrors' V_DS at the
       range ends.
     - The buffer bench prints idle_offset_mv, IDLE - OUT at its operating
       point, at every OUT and corner.
     - Printed at every corner and crossing (8.0 to 10.8 mV at the
       range ends), listed as idle_offset in signoff/pending.
   * - R21
     - The residue one cycle after a 6 ns pulse is 0.39 mV at 1.5 V but
       4.8 mV at 0.5 V (tt) and 7.9 mV at ss, 3.0 V, 125 C. Its charge
       cost is 0.48 fC at 0.5 V, well inside the history row.
     - low
     - Covered by the history row at 1.5 V. The architecture's claim of a
       restore within one cycle holds at mid-range.
     - Reviewer's runs of single pulses at 0.5 and 2.5 V. The history row
       holds the charge at 1.5 V.
     - Held, no change.
   * - R22
     - At slow_cold with OUT at 2.5 V the loop bench's operating point
       failed (gmin and source stepping), and the transient fallback left
       REP - SENSE at 2.9 V with no crossover, so loop_phase_margin was not
       measured. The circuit itself converges there.
     - high
     - benches/loop.sp starts the operating point near the closed loop's
       (nodeset on REP, SENSE and PGATE).
     - Loop bench, every OUT and corner. loop_break_dc still fails a run
       whose operating point falls back.
     - Fixed. ``signoff sim signoff/brimatch.toml loop --corner
       slow_cold`` gives 99.2 degrees at 2.5 V, 98.8 to 107.6 over the
       range.
   * - R23
     - At ss, 3.0 V, 125 C the loop crossover is 1.70 MHz at 0.5 V,
       below the 2 MHz of the plan's stability budget. The phase margin is
       at least 90.5 degrees.
     - low
     - None. No row depends on the crossover, and the margin is large.
     - Crossing run of the loop bench (doc/crossings.md).
     - Held.

Schematic sources
-----------------

Opened in xschem, the leaf schematics showed no circuit. R24 records that
finding and the runs that show the redrawn schematics equal to what they
replaced. The device comparison and netgen ran on the netlists of commit
0983bf7 against those of commit 0be7e15, both written by ``make netlists``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R24
     - Each .sch was a grid of unconnected symbols written by a script
       from device lists, 0 wires in all five cells, so no topology could
       be read.
     - medium
     - Hand-drawn from the kit's symbols, wired or labelled at their pins,
       each array as one instance with a list of names, and the reason
       for each size beside the device. The schematics are the source of
       the netlists. The generator, the device lists and our own MOS
       symbols are removed, so the netlists leave the junction areas to
       the kit's subcircuits.
     - Old against new netlist of each cell: device by device, the nodes,
       model, w, l, ng and b agree for all 43, 62, 27, 32 and 28 devices,
       and ``netgen -batch lvs``, with a setup that leaves only the
       junction areas out of the property check, matches each pair
       uniquely with no property error. ``signoff run
       signoff/pump_core.toml --only lvs`` (43 devices, 11 ports) and
       ``signoff run signoff/match_ota.toml --only lvs`` (62 devices, 10
       ports) pass on commit 0be7e15.
       tests/test_xschem_netlists.py netlists every schematic and checks
       the port order.
     - Fixed. ``signoff sim signoff/brimatch.toml mismatch --corner tt``
       prints the same figures on both commits (0.00933755% over the
       range, 0.00608323% at 1.5 V, pump_core and match_ota extracted).
       The drivers bench at tt moves by at most 0.003 ps (2.5 V), since
       the junction areas that the kit computes differ from the old
       explicit ones in the last binary digit, at most 3.6e-16 of the
       value over all 130 MOS devices.

Review of the large-signal behaviour
------------------------------------

A later review read the netlists, both layout scripts, the benches and the
pump and buffer waveforms at tt, after a clean run in which every row of the
specification was met at the three corners. The open rows were the
large-signal ones, and two circuit faults sat behind most of them: an idle
buffer that could not carry the pump current, and steering switches that
broke before they made at the ends of the range. The charge had only been
measured at 1.5 V, where both act least. The failing cases give the
reviewer's figures. Our figures are from the whole circuit with pump_core
and match_ota extracted and the other cells schematic, and each names the
run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 26 26 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R25
     - The buffer bench at tt gave IDLE - OUT = +9.42 mV at 0.5 V and
       -9.71 mV at 2.5 V at rest, and with IDLE 100 mV off OUT the buffer
       sank only 98.6 uA at 0.5 V, less than the 100 uA that the steering
       hands it. In the pump bench IDLE moved by 37.5 and 35.4 mV during a
       5 ns pulse, and the acquisition bench reached 104 to 153 mV. At the
       ends of the range the node that the open switch leaves on IDLE
       brings C (V_IDLE - V_OUT) into OUT every cycle, about 1.3 fC at
       0.5 V.
     - high
     - A class AB idle buffer (Idle buffer note). Cascoded mirrors hold
       the mirror devices' V_DS whatever OUT is, and a rectifier boost
       adds to the side of the output that leads. The input pairs are
       drawn at L = 0.5 um, since their gate capacitance carried IDLE's
       recovery into OUT as charge history. UP and DN feed the buffer
       forward, so that its output stage gives IDLE at once the current
       that a lone request takes from it, and IDLE moves by half as much
       during a pulse.
     - Rows idle_offset (IDLE - OUT at rest, at most 1.5 mV), idle_source
       and idle_sink (at least 200 uA with IDLE 50 mV off OUT) and
       buffer_phase_margin from the buffer bench at 0.5, 1.5 and 2.5 V,
       and acquisition_idle_error from the acquisition bench, every
       corner.
     - Offset, drive and margin met. ``make signoff`` on commit 66d07b2
       gives at most 1.33 mV (fast_hot, 0.5 V), at least 217.8 uA sourced
       and 344.8 uA sunk, and at least 73.3 degrees. The settling after
       the runs of long pulses is met (at most 1.22 fC), and so is the
       charge history (at most 0.72 fC at 1.5 V). acquisition_idle_error
       is not met, 66.9 to 106.9 mV, and stays pending.
   * - R26
     - In the drivers bench at slow_cold both PMOS switches were off for
       up to 131 ps with OUT at 0.5 V and both NMOS switches for up to
       161 ps at 2.5 V. The floating node jumped by about 175 mV (P) and
       115 mV (N), and its charge went to whichever switch closed next.
     - high
     - Level-following drivers (Switch drivers note). Each pair's off
       level comes from a replica of its own bias whose drain sits at
       IDLE, so the gates cross inside both switches' conduction window
       at every OUT and corner. The levels are not taken from PR or NR.
     - Rows switch_make_p and switch_make_n from the drivers bench at
       0.5, 1.5 and 2.5 V, every corner, and driver_power (at most
       150 uW at tt) from a copy of the drivers on their own supply in
       the same bench.
     - Met. ``make signoff`` on commit 66d07b2 gives a least overlap of
       38.6 ps (N pair, slow_cold, 2.5 V) and at most 148.6 uW at tt. At
       fast_hot the drivers draw up to 181.4 uW, printed only (``signoff
       sim signoff/brimatch.toml drivers --corner fast_hot`` on commit
       e2c666d). The pending line driver_power is gone.
   * - R27
     - The pump bench ran at OUT = 1.5 V only, and nothing held the kink
       between the slopes of the positive and negative halves (0.32% at
       1.5 V, against a DC mismatch of 0.006%).
     - medium
     - The charge bench (Charge bench note) at 0.5 and 2.5 V starts from
       the operating point and runs three lead-in cycles, a 13-point
       sweep within +-4 ns and the +-5 ns history pair. The pump bench
       prints the same kink and zero-error charge at 1.5 V.
     - Rows full_scale_ends, kink_ends, history_ends and
       zero_charge_ends from the charge bench, kink_mid and
       zero_charge_mid from the pump bench, every corner. The zero-error
       charge is printed with the static phase offset it gives.
     - Bench built. On commit 49446b3 the charge bench at tt gave a kink
       of -1.08 and +1.81% at 0.5 and 2.5 V, which IDLE's excursion during
       a pulse caused (the feed-forward of R25 removes it). ``make
       signoff`` on commit 66d07b2 meets full scale (484.3 to 510.8 fC),
       kink_ends (at most 0.52%), kink_mid (at most 0.39%) and
       history_ends (at most 0.80 fC) at every corner. The zero-error
       charge is -1.02 to -6.36 fC, since DN's current window is 39 to
       67 ps longer than UP's, and zero_charge_ends and zero_charge_mid
       stay pending.
   * - R28
     - VBN dropped about 100 uV when the start-up bypass released at
       0.86 us and then settled with a 3.3 us time constant through the
       measured window, so about half of the 94.8 uV drift came from the
       release.
     - low
     - None to the release, which lands VBN within 11 uV of its settled
       level with the 0.5 um dummy (design failures note "VBN at the
       release of its start-up bypass"). A 1 um dummy overshoots by
       221 uV.
     - Row vbn_drift from the pump bench. A plain ngspice run of the
       pump bench's first 1.3 us at tt on the cells of commit 526e1ca,
       with each dummy length.
     - Not met. The cycle averages follow OUT's level, about 2.7 uV per
       mV, and rise in the cycles of DN pulses. ``make signoff`` on commit
       66d07b2 gives 62.7 to 148.0 uV. A doubled filter capacitance halved
       the drift, and the row would need about 43 pF. It stays pending.
   * - R29
     - loop_break_dc and buffer_break_dc read across the break inductor
       and printed about 1e-13 mV. The pending lines of switch_make_p,
       vbn_drift and acquisition_idle_error gave causes that were not so,
       and the INL at tt was quoted as three different figures without
       their runs.
     - low
     - The loop and buffer benches hold a closed copy of the whole
       circuit beside the broken one, and the rows loop_closed_dc
       (PGATE) and buffer_closed_dc (IDLE) compare the two within 1 mV.
       Each INL figure names its run, and the pending lines are
       rewritten from the runs above.
     - Loop and buffer benches, every corner.
     - Met. ``make signoff`` on commit 66d07b2 reads at most 3.5e-6 mV
       (loop) and 1.5e-6 mV (buffer) between the copies. Neither row has
       been seen to fail. With both operating points converged the copies
       agree to about 1e-6 mV by construction, so the rows catch only an
       operating point that differs between the copies, such as a
       fallback in one of them.
   * - C_N
     - The padding XCPAD sets C_N against C_P, but that difference only
       multiplies OUT's own step during a pulse.
     - low
     - None. C_N - C_P of 3.3 fF times OUT's 10.6 mV step is about
       0.035 fC, 0.007% of full scale. The charge that matters is the
       switched node's capacitance, about 141 fF, times IDLE - OUT at
       rest, which R25 brings to at most 1.33 mV, or 0.19 fC. The rows
       of R27 that the padding could move, kink and history, are met, and
       the zero-error charge comes from the current windows, so the
       padding stays at l = 6.8 um.
     - Row charge_sharing_match from pump_core's extraction, and the rows
       of R27.
     - Held. charge_sharing_match stays pending with 3.26 fF at tt.
   * - R30
     - With UP or DN alone the boost ran and the margin fell to 3 to 26
       degrees.
     - high
     - Rectifier share of the feed-forward.
     - Rows buffer_phase_margin and buffer_margin_lone, every request state.
     - Met on commit 241b71d, at least 73.3 degrees.
