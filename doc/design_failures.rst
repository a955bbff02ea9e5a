Design failures
===============

Each note gives a failure met while building and repairing the design, its
cause and the fix. Figures are from the schematic, run with ``signoff sim`` or
with plain ngspice on the same netlists, unless a note says that pump_core or
match_ota was extracted.

Clamp reference from a poly resistor
------------------------------------

At slow_cold with OUT at 0.5 V the source delivered 3.4 mA instead of
100 uA. The start-up clamp compared OUT with VR, which was a 4 uA copy of
the bias current in a 75 kOhm rhigh resistor. At -40 C and the wcs resistor
corner VR rose to 0.54 V, above the bottom of the output range, and the clamp
pulled PGATE to ground.

Fix: VR is now VDD/11 from a divider of eleven equal rhigh units (XRU1 to
XRU10 and XRL in match_ota), so only the supply moves it (0.27 to 0.33 V).

Operating point lost at slow_cold near the top of the range
-----------------------------------------------------------

At slow_cold with OUT at 2.4 V and above, ngspice's gmin and source stepping
failed, and the operating point fell back to a transient one. In the loop
bench that transient could not settle through the 1 MH and 1 F loop break,
so REP sat at 2.97 V and SENSE at 0.19 V, and no crossover was found.

Fix: every run uses ``rshunt=1e12`` (3 pA at 3 V, far below any current that a
bench reads), which lets the plain operating point converge at every corner
and output voltage we ran. The loop and buffer benches print the DC offset
across their break, and the project rows loop_break_dc and buffer_break_dc
fail when it exceeds 1 mV.

Loop filter started at 0 V in the pump bench
--------------------------------------------

The first pump run started OUT near 0 V although the bench set
``.ic v(out)=1.5``. The kit's MIM capacitor has a 55 mOhm resistor in
series with its internal capacitor, and under ``uic`` a node voltage does not
reach that internal node. The clamp then drove the source hard, IDLE was
pinned at VDD, and the charges were meaningless (INL of 200%).

Fix: the bench's loop filter takes a parameter vinit that sets the kit
capacitors' own ``ic``.

Repeated time points in ngspice output
--------------------------------------

ngspice writes a breakpoint's instant twice. The waveform reader rejected the
whole pump run as not strictly increasing. It now accepts equal neighbours and
still fails on a decreasing time column, with a test for each.

Source cell below gm/ID 8
-------------------------

The headroom bench read gm/ID of 7.89 for a source unit of 44 um at tt with
OUT at 2.5 V. The unit is now 48 um wide (gm/ID 8.18), and every PMOS that
mirrors it (tails, reference diodes) was widened with it.

Start-up slower than 10 us at slow_cold
---------------------------------------

The first full run measured 10.13 us at slow_cold for the loop filter's
470 pF capacitor to reach 0.5 V (6.54 us at tt, 3.76 us at fast_hot). The
clamp compared the raw OUT with VR. During start-up OUT runs about 1 V
ahead of the capacitor across the filter's 10 kOhm, so the clamp let go
while the capacitor was still near 0 V. From then on the loop set the source
to the replica sink's current at REP, and REP followed the OTA's sense input,
which lags OUT through its 2.6 us low-pass. The source stayed starved until
the sense filter caught up.

Fix: the clamp compares the sensed OUT (node INM after XRS and XCS) with VR.
In DC the two are the same node voltage, so the clamp bench is unchanged, and
inside the range the clamp stays off. The start-up time became 0.33 us at tt,
0.57 us at slow_cold and 0.36 us at fast_hot (``signoff sim
signoff/brimatch.toml startup --corner X``).

Loop filter discharged into VDD during the supply ramp
------------------------------------------------------

With the loop filter precharged to 1.5 V and the supply ramping from 0 V,
OUT lost about 0.45 V within the first 10 ns of the pump bench. OUT is the
drain of the PMOS steering switch XSU, whose well is VDD, so the drain
junction conducted several mA while VDD was below OUT. The charge
measurements then ran with OUT between 1.36 and 1.45 V instead of 1.5 V.

Fix: the bench joins OUT to the precharged filter through an NMOS switch of
its own once the supply is up. The IP is unchanged. A synthesizer whose loop
filter holds charge across a supply cycle sees the same discharge.

Drivers bench stopped at slow_cold
----------------------------------

After the clamp moved to the sensed OUT, the whole-circuit operating point
with the bench phase detector no longer converged at slow_cold. ngspice fell
back to a transient operating point that left one flop set, and the drivers
bench stopped on its own start-state check.

Fix: the drivers bench runs with ``rshunt=1e10`` (0.4 nA at 3.6 V), with
which the plain operating point converges at all three corners and both
flops come up clear. At slow_cold the figures moved by at most 0.3 ps against
the earlier run that converged.

Layout devices drawn on top of each other
-----------------------------------------



The first run of layout/pump_core.tcl placed every transistor at the origin,
and ``signoff run signoff/pump_core.toml --only drc,lvs`` reported 16 DRC
rules and VSS shorted to VBN. The kit's Magic generators reset the box to the
origin before they draw, so the box set before each call had no effect.

Fix: each device is drawn in a cell of its own and placed by its origin with
``getcell``. LVS flattens the cell and matches 43 devices and 11 ports.

Thick-oxide tie rings below the ThickGateOx width
-------------------------------------------------

With thick-oxide taps (``hvsubconn_guard_draw``, ``hvnwell_draw``) every tie
ring failed TGO.f. The ThickGateOx that Magic writes around the ring is
0.86 um wide on three sides and 0.84 um along the top edge.

Fix: the rings use thin-oxide taps. They stay at least 1.5 um from the
thick-oxide devices, and DRC passes.

Gate bias turned Cgd into capacitance at OUT
--------------------------------------------

The first core_caps bench fed VBN and PGATE from diode-connected units
through 1 kOhm alone and read C_P as 430 fF and C_N as 397 fF at tt. Cgd
moved the gates through the diode's 1/gm, and the units' gm turned that into
about nine times Cgd at OUT.

Fix: 1 uF on each gate holds it at the 100 kHz test frequency. C_P became
157.6 fF and C_N 119.1 fF at tt with the placeholder XCPAD.

Padding on N does not track C_P over the corners
------------------------------------------------

XCPAD, a 2 um wide gate on N, was sized from the extracted core with
``signoff sim signoff/pump_core.toml core_caps --corner X``. At l = 6.42 um
C_N equals C_P within 0.04 fF at tt, but the difference is 5.98 fF at
slow_cold and 6.75 fF at fast_hot. C_P grows by 6.4% from tt to fast_hot and
the padding gate by 4%, so no length keeps all three corners within 3 fF.
Drain-junction paddings and a PMOS gate in inversion track less well on the
schematic.

Fix: none yet. XCPAD is 6.8 um long, the least worst case (3.26 fF at tt,
2.96 fF at slow_cold, 3.32 fF at fast_hot), and the row stands in
signoff/pending. With the extracted core in the whole circuit, the pump
bench's worst INL is 0.212% at fast_hot with this padding and 0.243% with the
first cut's 2 um.

Start-up clamp drove the source to milliamps
--------------------------------------------

With UP alone the clamp bench read up to 4.45 mA at tt (3.60 mA at
slow_cold, 4.99 mA at fast_hot) for OUT from 0 to about 0.27 V. The clamp
pulled PGATE to ground through a mirror of gain 15 whenever the sensed OUT
was below VR. With the reset overlap of every cycle, UP alone then delivered
3.6 to 5 pC a cycle, more than DN could remove, so below the range the pump
could only pump up. In the recovery bench the first cycle from 0.1 V with
DIV 2 ns ahead delivered +4960 fC at tt instead of drawing charge.

Fix: the clamp bounds the OTA's sense input instead of PGATE. An NMOS
follower (XMFL) keeps INM above VL and a PMOS follower (XMFH) keeps it below
VH, each biased by a diode in a divider of equal rhigh units. The loop then
holds REP at the bound and the source at the replica sink's current there.
The clamp bench reads 93.8 to 99.1 uA for OUT from 0 to 0.5 V and at most
104.4 uA from 2.5 V to VDD, and every one of the first four recovery cycles
draws charge from OUT at both rails and all three corners.

Mismatch at the bottom of the range from the clamp's pair
---------------------------------------------------------

The mismatch at 0.5 V was -0.19% at tt and -0.41% at fast_hot, against under
0.01% from 1.0 V up. The clamp's PMOS pair, 0.17 V from its switching point
at fast_hot, still passed a few percent of its tail at 125 C, and the mirror
multiplied that into PGATE. The OTA cancelled it with REP 30 mV (tt) to
73 mV (fast_hot) above OUT. The follower clamp leaks with the full thermal
voltage, and the mismatch at 0.5 V became -0.009% at tt, -0.006% at slow_cold
and -0.021% at fast_hot.

Passives sized at 27 C
----------------------

At fast_hot the sense filter's time constant was 1.4 us against 2 us, the
VBN filter's corner 105 kHz against 100 kHz (filters bench), and Rz had
fallen to about 1/gm of the source array. rhigh loses about 23% from 27 C to
125 C and its bcs corner takes more.

Fix: the sense filter is eight 82 kOhm rhigh units with five 30 um MIM units
(4.9 us at tt, 2.6 us at fast_hot). The VBN filter is four units with eight
MIM units (35 kHz at tt, 65 kHz at fast_hot). XRZ is a 3.7 kOhm rppd
resistor, whose temperature coefficient is +170 ppm/K, and the loop's
phase margin rose from 71.5 to 87 degrees at fast_hot.

Charge-injection dummy on the VBN bypass too large
--------------------------------------------------

A dummy of half the width of XMBY, driven by STB_B, moved VBN by +185 uV at
tt and +300 uV at fast_hot when the bypass let go, against -217 and -211 uV
without it. STB falls slowly through the long-channel inverter, so most of
XMBY's channel charge returns to the diode's side, while STB_B switches fast
and the dummy takes all of its charge from VBN. A dummy of a quarter of the
width (0.5 um) left -22 uV at tt, +39 uV at fast_hot and -39 uV at slow_cold
in the short VBN deck.

Power-on timer runs out during a slow supply ramp
-------------------------------------------------

With the bounded clamp the start-up bench took 11.7 us at slow_cold, against
0.57 us with the first cut's clamp, which grounded PGATE. The source now
carries what the replica sink carries, so it waits for VBN. On the bench's
2 us ramp the timer starts as soon as PBIAS conducts, near VDD = 1.3 V, and
STB fell while VDD was still below 2 V. XMBY never conducted well, and VBN
settled through the VBN filter instead.

Fix, in part: the timer now runs about 0.9 us after a fast ramp (XCT one
1.4 pF MIM unit, XMT 2.6 uA), which also keeps the VBN bypass on until IDLE
has settled. The start-up bench reads 7.0 us at tt, 9.0 us at slow_cold and
4.7 us at fast_hot. On a 2 us ramp at slow_cold the timer still runs out
before the supply is up, so the margin to the 10 us row is small there.

Via1 areas with no cut in the drawn match_ota
----------------------------------------------

The first LVS of the drawn match_ota found 122 nets in the layout against 22
in the schematic, with every drain and source column of the MOS rows a net of
its own. The columns reached their Metal2 bands through Via1 areas 0.16 um
wide, and the resistor heads through areas 0.19 um tall. Magic writes no cut
into such an area, so the GDS held the metals and no via, and DRC had nothing
to flag.

Fix: every Via1 area in layout/match_ota.tcl is at least 0.2 by 0.2 um.

Open MIM top plate through a stacked landing
--------------------------------------------

The top plates of the MIM columns first dropped to Metal2 through one pad with
TopVia1, Via4, Via3 and Via2 all painted over the same area, and LVS found the
top plate on a net of its own. We did not find which cut Magic dropped, as a
stack of three painted in a test cell came out whole.

Fix: the landing pads alternate their cuts between the pad's two halves, so
no two cuts stack, and the columns now reach their trunks on Metal4.

Open PGATE in the sense filter bench
------------------------------------

With PGATE left open on 1 pF, the ota_filter bench read 5.28 us for the step
up and 5.06 us for the step down at tt, 1.5 V, on the extracted block, and
the step at INM came back 9.95 mV of 10. The OTA had no feedback, so the
10 mV step at INM swung PGATE between the rails, and the wiring of PGATE and
CX coupled that swing back into INM.

Fix: none yet. XCPAD is 6.8 um long, the least worst case (3.26 fF at tt,
2.96 fF at slow_cold, 3.32 fF at fast_hot), and the row stands in
signoff/pending. With the extracted core in the whole circuit, the pump
bench's worst INL is 0.212% at fast_hot with this padding and 0.243% with the
first cut's 2 um.

Start-up clamp drove the source to milliamps
--------------------------------------------

With UP alone the clamp bench read up to 4.45 mA at tt (3.60 mA at
slow_cold, 4.99 mA at fast_hot) for OUT from 0 to about 0.27 V. The clamp
pulled PGATE to ground through a mirror of gain 15 whenever the sensed OUT
was below VR. With the reset overlap of every cycle, UP alone then delivered
3.6 to 5 pC a cycle, more than DN could remove, so below the range the pump
could only pump up. In the recovery bench the first cycle from 0.1 V with
DIV 2 ns ahead delivered +4960 fC at tt instead of drawing charge.

Fix: the clamp bounds the OTA's sense input instead of PGATE. An NMOS
follower (XMFL) keeps INM above VL and a PMOS follower (XMFH) keeps it below
VH, each biased by a diode in a divider of equal rhigh units. The loop then
holds REP at the bound and the source at the replica sink's current there.
The clamp bench reads 93.8 to 99.1 uA for OUT from 0 to 0.5 V, at most
104.4 uA from 2.5 V to VDD, and at most 121.8 uA after OUT drops from the top
rail to 0.5 V (3.8 mA before). Every one of the first four recovery cycles
draws charge from OUT at both rails and all three corners.

Mismatch at the bottom of the range from the clamp's pair
---------------------------------------------------------

The mismatch at 0.5 V was -0.19% at tt and -0.41% at fast_hot, against under
0.01% from 1.0 V up. The clamp's PMOS pair, 0.17 V from its switching point
at fast_hot, still passed a few percent of its tail at 125 C, and the mirror
multiplied that into PGATE. The OTA cancelled it with REP 30 mV (tt) to
73 mV (fast_hot) above OUT. The follower clamp leaks with the full thermal
voltage, and the mismatch at 0.5 V became -0.009% at tt, -0.006% at slow_cold
and -0.021% at fast_hot.

Passives sized at 27 C
----------------------

At fast_hot the sense filter's time constant was 1.4 us against 2 us, the
VBN filter's corner 105 kHz against 100 kHz (filters bench), and Rz had
fallen to about 1/gm of the source array. rhigh loses about 23% from 27 C to
125 C and its bcs corner takes more.

Fix: the sense filter is eight 82 kOhm rhigh units with five 30 um MIM units
(4.9 us at tt, 2.6 us at fast_hot). The VBN filter is four units with eight
MIM units (35 kHz at tt, 65 kHz at fast_hot). XRZ is a 3.7 kOhm rppd
resistor, whose temperature coefficient is +170 ppm/K, and the loop's
phase margin rose from 71.5 to 87 degrees at fast_hot.

Charge-injection dummy on the VBN bypass too large
--------------------------------------------------

A dummy of half the width of XMBY, driven by STB_B, moved VBN by +185 uV at
tt and +300 uV at fast_hot when the bypass let go, against -217 and -211 uV
without it. STB falls slowly through the long-channel inverter, so most of
XMBY's channel charge returns to the diode's side, while STB_B switches fast
and the dummy takes all of its charge from VBN. A dummy of a quarter of the
width (0.5 um) left -22 uV at tt, +39 uV at fast_hot and -39 uV at slow_cold.
These figures come from a short deck of our own that is not part of the
project: the supply ramp, the loop filter joined at 1.5 V, UP and DN held
low, and VBN read against the diode for 2.7 us.

Power-on timer runs out during a slow supply ramp
-------------------------------------------------

With the bounded clamp the start-up bench took 11.7 us at slow_cold, against
0.57 us with the first cut's clamp, which grounded PGATE. The source now
carries what the replica sink carries, so it waits for VBN. On the bench's
2 us ramp the timer starts as soon as PBIAS conducts, near VDD = 1.3 V, and
STB fell while VDD was still below 2 V. XMBY never conducted well, and VBN
settled through the VBN filter instead.

Fix, in part: the timer now runs about 0.9 us after a fast ramp (XCT one
1.4 pF MIM unit, XMT 2.6 uA), which also keeps the VBN bypass on until IDLE
has settled. The start-up bench reads 7.0 us at tt, 9.0 us at slow_cold and
4.7 us at fast_hot. On a 2 us ramp at slow_cold the timer still runs out
before the supply is up, so the margin to the 10 us row is small there.

VBN moved by IDLE and OUT after the bypass let go
-------------------------------------------------

The cycle averages of VBN moved by 172 uV at tt, 372 uV at slow_cold and
539 uV at fast_hot across the pump bench's measured cycles. Most of it was
not the bypass. The VBN bypass let go about 0.45 us into the run, while the
idle buffer was still slewing IDLE from 0 V to OUT. Node N follows IDLE, and
the main sink array's gate-drain capacitance carried about 20 fC into the
filtered VBN, which then decayed with the filter's time constant through the
whole window.

Fix, in part: the power-on timer now holds the bypass until about 0.9 us,
after IDLE has settled, and a 0.5 um dummy on STB_B cancels XMBY's charge.
In the pump bench VBN then starts the measured cycles at the reference
diode's voltage. It still moves by 183 uV at tt, 185 uV at fast_hot
and 171 uV at slow_cold, against 40 uV. It now follows OUT, which rises by
about 60 mV across the window, at about 2.4 uV per mV through the gate-drain
capacitance of both sink arrays. OUT moves that much because the sense
filter takes about 10 pC from the loop filter when it is joined, which
returns over about 2 us, and because the phase sweep runs from -5 to +5 ns.
A VBN filter of 82 kOhm and 40 pF gave 59 uV at tt and 74 uV at fast_hot,
for 28 pF more MIM, and was not kept. With 60 pF the 100 uA reference and
XMBY had not charged VBN when the measured cycles began (800.6 mV against
801.6 mV at 1.1 us at tt), and the drift grew to 1041 uV at tt and 456 uV
at fast_hot. To meet 40 uV as it is, the bench's
measured cycles would have to start about 1 us later, once the loop filter
has taken back the sense filter's charge, and even then the sweep alone
moves OUT by about 15 mV.

Fix: a diode-connected source unit at 12.5 uA holds PGATE at its level in the
closed loop. Both steps then read 4.99 us at tt, and the step returns whole.

IDLE not restored within a cycle
--------------------------------

In the first full run the +5 ns charge at tt was 497.0 fC after a +5 ns cycle
and 505.0 fC after a -5 ns cycle, a history term of 8.0 fC against the
2.5 fC that the charge curve can carry. idle_buffer drove IDLE from a mirror
of two to one, at most 50 uA at 1.5 V and 25 uA at the range ends, and
crossed over at 3.2 MHz on its 20 pF. IDLE came back from a 5 ns pulse with a
time constant of about 50 ns, so each cycle started 15 to 25 mV off OUT, and
every changeover moved nodes P and N by that residue.

Fix, in three parts:

- The output mirrors XM13 and XM14 are eight times their diodes XM7 and XM10,
  with L = 1 um in the path from the feedback input to IDLE.
- At each end of the range a tail switch hands the tail of the input pair
  that has turned off to the pair that is still on (XMS1 with XM15 and XM16
  at the bottom, XMS2 with XM17 and XM18 at the top). The switches compare
  the tail nodes with VDD/3 and 2 VDD/3 from three equal rhigh units, so they
  are off at 1.5 V and double the active tail at 0.5 and 2.5 V.
- Node N is padded to the capacitance of node P (XCPAD in pump_core, from
  the operating point until the core is extracted).

The padding comes from the .op capacitances of the devices on each node at
tt with OUT at 1.5 V and both switch pairs idle (``ngspice`` on the
schematic netlists, each drain or source counted as its intrinsic
self-capacitance, its gate overlap and its junction):

.. list-table::
   :header-rows: 1

   * - Node
     - Devices
     - Capacitance (fF)
   * - P
     - eight source units (14.3 each), XSU off (14.1), XSI on (46.3)
     - 174.4
   * - N
     - eight sink units (6.2 each), XSD off (5.4), XSN on (12.4)
     - 67.6
   * - N, padding
     - XCPAD, 12 um by 2 um NMOS gate in inversion
     - 106.7

C_N is then 174.3 fF. The gate capacitance of XCPAD falls to 40.6 fF with OUT
at 0.5 V, where its gate is near threshold (C_N 115.7 fF against C_P
174.1 fF), and C_N is 173.4 fF against 187.0 fF at 2.5 V. The kink that the
padding removes is judged at 1.5 V.

The history term did not fall with the crossover. Past a ratio of about
eight it rose again, and a ratio of twelve also took the power at tt to
2.099 mW. We ran the pump bench (``signoff sim signoff/brimatch.toml pump
--corner X``) on three ratios and a shorter transient with the same history
pair (four zero-error cycles, the conditioning cycle, the +5 ns cycle) on
the others:

.. list-table::
   :header-rows: 1

   * - Output ratio
     - History term, pump bench (fC)
     - History term, short transient at slow_cold (fC)
     - Power at tt (mW)
   * - 2, first cut
     - 8.0 at tt
     -
     - 1.65
   * - 12
     - 3.23 at tt
     -
     - 2.099
   * - 11
     -
     - 2.44
     -
   * - 10
     - 2.41 at tt, 2.50 at slow_cold, 1.90 at fast_hot
     - 2.18
     - 2.016
   * - 9
     -
     - 1.76
     -
   * - 8
     - 0.98 at tt, 1.44 at slow_cold
     - 1.23
     - 1.927

The short transient reads about 0.3 fC lower than the pump bench at the same
ratio, because its history pair follows a shorter lead-in. Wider input pairs
(1.5 times) at a ratio of ten raised the short-transient figure to 3.3 fC.

With the ratio of eight the buffer gives these figures (``signoff sim
signoff/brimatch.toml BENCH --corner X`` on commit 8c61443, whose whole circuit
still simulated every cell from its schematic, so its INL is not the extracted
core's; the datasheet's runs name their own):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - history term, q5_after_plus_fc less q5_after_minus_fc (fC)
     - 0.97
     - 1.44
     - -0.11
   * - power (mW, a row at tt only)
     - 1.93
     - 1.72
     - 2.15
   * - charge linearity (% of full scale)
     - 0.055
     - 0.078
     - 0.266
   * - buffer phase margin, worst of 0.5 to 2.5 V (deg)
     - 70.7
     - 72.0
     - 68.2
   * - buffer crossover at 1.5 V (MHz)
     - 12.5
     - 12.8
     - 11.4
   * - output current with IDLE 100 mV off OUT, least of source and sink at 0.5 and 2.5 V (uA)
     - 98.6
     - 109.3
     - 83.0

Systematic offset from short output mirrors
-------------------------------------------

The first try at a ratio of twelve used L = 0.5 um for every mirror, to keep
the mirror poles far above a 20 MHz crossover. At tt with OUT at 0.5 V the
buffer bench's operating point put IDLE 37 mV above OUT. XM12 copies the
PMOS pair's current from the diode XM11 into node A, and there it stood at
2.5 V of V_DS against 0.6 V on its diode. The output mirrors add the same
kind of error, since IDLE runs over the whole range while their diodes stay
near one V_GS.

Fix: L = 1 um for XM7, XM10, XM13 and XM14, and L = 1.5 um for the copies
XM8, XM9, XM11 and XM12. In the final buffer the offset is +8 to +11 mV at
0.5 V, -1 to -2 mV at 1.5 V and -8 to -10 mV at 2.5 V over the three corners
(the buffer bench's deck with the loop closed, plain ngspice). L = 2 um on
the copies brought it to 7.6 mV at a ratio of twelve but cost the phase
margin (54.8 degrees at 1.5 V, tt).

Acquisition bench left the range at the top
-------------------------------------------

The first runs of the acquisition bench at 2.5 V drove OUT to 3.3 V. Two
things went wrong. The deck chose the order of the runs with ``.if`` on
vout, but signoff writes the corner's parameters at the end of the deck,
where ``.if`` does not see them, so UP came first at both ends. With that
fixed, OUT still rose out of control near 2.3 V, because the NMOS that joins
OUT to the precharged filter stops passing there and OUT was left on its
wire load alone.

Fix: the clock links are chosen by resistors whose values depend on vout
(1 kOhm or 1 TOhm), and a PMOS with its well on a steady source of its own
joins the filter beside the NMOS. The filter starts 0.2 V inside the range,
so that the two runs of pulses bring OUT back near vout.

IDLE error over 50 mV during runs of long pulses
------------------------------------------------

The acquisition bench runs ten cycles of 20 ns UP, ten of 20 ns DN and
sixteen zero-error cycles near each end of the range. Through the runs of
pulses IDLE stays 85 to 152 mV away from OUT, against 50 mV, at all three
corners. During a 20 ns pulse IDLE loses 100 uA to the cell that is not
steered to OUT, while OUT itself moves about 2 mV/ns on the 47 pF shunt of the
loop filter, so the buffer must deliver about 140 uA at an error of a few tens
of mV. A single input pair with a 25 uA tail and an output ratio of eight
reaches that current only when it is steered nearly all the way, and the
offset of about 9 mV at the range ends adds to the error.

The return to lock is met at five of six points. The first zero-error cycle
carries 0.18 to 1.48 fC more or less than the steady one, and 2.87 fC at
fast_hot with OUT at 0.5 V, where IDLE is still 26 mV off OUT when the first
zero-error cycle starts.

.. list-table::
   :header-rows: 1

   * - Output stage
     - Largest IDLE error (mV)
     - Settling of the first zero-error cycle (fC)
   * - ratio 12, no tail switches, tt, 0.5 V
     - 95.6
     - 1.64
   * - ratio 10, no tail switches, tt, 0.5 V
     - 109.1
     - 0.30
   * - ratio 10 with tail switches, tt, 0.5 V
     - 102.7
     - 0.65
   * - ratio 8 with tail switches, tt, 0.5 and 2.5 V
     - 123.4, 106.3
     - 0.65, 1.27
   * - ratio 8 with tail switches, slow_cold, 0.5 and 2.5 V
     - 109.8, 107.7
     - 0.18, 1.48
   * - ratio 8 with tail switches, fast_hot, 0.5 and 2.5 V
     - 152.0, 121.3
     - 2.87, 0.96

Not fixed. A larger mirror ratio runs into the power row and into the history
term, and wider input pairs cost the phase margin (52.6 degrees at fast_hot,
2.5 V, with pairs three times wider). What remains is a class AB stage whose
output current is not bounded by the tail, for example adaptive biasing of
the tails from the difference of the two output currents. The ratio 12 and 10
rows above ran with the filter joined through the NMOS alone, which holds OUT
at 0.5 V.

Make-before-break drivers bent the charge curve
-----------------------------------------------

Measured in current, the first cut's drivers break on most edges, by up to
157 ps. We replaced them with drivers in which each switch gate comes from a
NOR (P pair) or NAND (N pair) of its request and the partner's gate, so that
a switch lets go only once its partner has turned on. The hand-over then
held at every OUT and corner, but the pump bench at tt gave an INL of 0.22%
(0.46% with stronger output stages and the eight-to-one idle buffer) against
0.16% with the first cut's drivers, and took 4% off the charge per ns.

Cause: the overlap that a guaranteed hand-over needs grows to several hundred
ps near the ends of the range, since the switches' thresholds move with OUT.
While both switches of a pair conduct, OUT and IDLE are joined through them,
and at the end of a 5 ns pulse IDLE sits up to 38 mV from OUT. The charge that
flows between them grows with the pulse width.

A third set timed the hand-over by a fixed lead from a short delay line, with
edges three times faster. It held the hand-over with 24 to 243 ps of overlap,
and the INL at tt still doubled, to 0.21%.

Fix: the gates no longer swing rail to rail. Each swings between its on level
at a rail and an off level that a replica of P or N holds just beyond the
point where the switch lets go, so the crossing follows the switched node
(Switch drivers, Design). The three notes below are the failures met on the
way.

Pass to the off level through one device type
----------------------------------------------

The first reduced-swing drivers passed the P gates up to VOP through an NMOS
alone and the N gates down to VON through a PMOS alone, with the N follower's
well on VDD. With OUT at 0.5 V at tt, VON could not fall below about 1.25 V,
the PMOS threshold with its well 2 V above its source, and the switch that
was meant to be off carried 3.5 uA. The drivers bench stopped because the N
switches did not hand over.

Fix: each off level is reached through a pass gate with both halves, and the
N follower MGO has its well on its own source. VON then reaches 0.59 V at
tt with OUT at 0.5 V.

Fixed offsets on both levels
----------------------------

The next version set each off level a fixed step beyond the replica's
threshold, 0.1 V for the P gates and 0.26 V for the N gates, from a poly
resistor in each diode branch. With OUT at 2.5 V at slow_cold the N pair
broke by 4.5 ps, and the N overlap at tt and 0.5 V ran to 172 ps. These
runs were plain ngspice on the drivers bench's deck with pump_core extracted.

Cause: the margin that the hand-over needs scales with the distance from the
switch's threshold to its on level, which for the N pair is about 2 V at the
bottom of the range and 0.3 V at the top. A fixed step is too deep at the top
and too shallow at the bottom.

Fix: the N diode MGD has its well on VDD and the follower MGO on its source,
so the body effect adds to the step at the bottom of the range and little at
the top. In the final drivers bench runs (Switch drivers, Results) the N pair
makes before it breaks with at least 39 ps at slow_cold and 2.5 V. The P
side keeps its resistor.

Driver power with full-size output stages
-----------------------------------------

The first sizing that held the hand-over at tt used output devices of 6 to
8 um and branch stages 1.5 times the first cut's, to keep the gate edges near
100 ps. The drivers bench (``signoff sim``, pump_core and match_ota
extracted) read 269 to 286 uW at tt, against a budget of 150 uW.

Cause: each branch node drove 24 um of output gates at full swing, and the
level circuits drew another 20 uA.

Fix: output devices of 2 to 3 um, branch stages at the first cut's DN sizes
and level replicas at 3 uA. The hand-over figures barely moved, and the power
fell to 125 to 149 uW at tt.

Switch tables swept with the whole circuit
------------------------------------------

The first version of the drivers bench swept its bench copies of the switches
in DC with the whole circuit still powered, so ngspice solved every node of
the circuit at each of the 166,000 points, and the bench took 9 minutes.

Fix: the deck turns the circuit's supplies and reference off before the
sweeps and sweeps the gate and source in one two-dimensional run per switch
with the drain at OUT. The bench takes about 80 s.

Output level moved by the sweep order
-------------------------------------

With the near-zero points added, the pump bench's OUT drifted from 1.499 V
down to 1.481 V and up to 1.528 V through the sweep, far more than the
sweep's net charge on 517 pF explains.

Cause: the sweep ran in order of phase, so for about a microsecond every
measured pulse had the same sign, and the mean current through the loop
filter's 10 kOhm added its drop to OUT.

Fix: the sweep alternates signs (0, -0.25, +0.25, ..., -5, +5 ns). The drift
above is from a schematic run at tt. With the alternating sweep and both
drawn cells extracted, OUT's mean over the window is 1.5007 V at tt (run A of
the README).

A schematic fault no longer reached the benches
-----------------------------------------------

The replica_sink_short fault removed one replica sink unit from the device
list of pump_core. Once the benches simulate the extracted core, that patch
changes nothing that is simulated, and the fault would go uncaught.

Fix: the fault now patches the layout script, so that one replica unit of
the sink array is strapped to the main sink node N, and its build remakes
the layout. A test copy, with pump_core extracted, read a mismatch of 25% at tt, against 1.5%.

Device probes on an extracted core
----------------------------------

The headroom bench read V_DSAT and gm/ID through probes such as
@n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos[vdss], which name schematic devices.
The extraction renumbers them, and the bench stopped.

Fix: the bench holds bench copies of one sink and one source unit whose
terminals follow the circuit's nodes through unity-gain sources, and reads
the copies. On the schematic both ways gave the same figures to five digits.

Loop bench operating point at slow_cold and 2.5 V
-------------------------------------------------

With the bounded clamp in, the loop bench's operating point failed at
slow_cold with OUT at 2.5 V. The transient fallback left REP 2.9 V from
SENSE across the break, and no crossover was found, so the phase margin row
was not measured.

Fix: the bench sets nodesets on REP, SENSE and PGATE near the closed loop's
own operating point. It then gives 99.2 degrees there, with pump_core and
match_ota extracted.

Two driver nodes of one name
----------------------------

In the first make-before-break drivers the first runs showed SU_B and SI_B
both in the state of UP high while UP was low, and each pulse of UP gave two
edges on SU_B instead of four. The UP path named its nodes si_nor, si_stack
and si_mid, and the DN path si_nand, si_stack and si_mid. SPICE sees one node
for each repeated name, so the two paths' inverters fought on si_stack and
si_mid.

Fix: the nodes of each gate's path carry the gate's name (``sib_`` for SI_B, ``sn_``
for the gate of XSN), and no two cells' paths share a name. xschem does not
flag a repeated internal net name, since a label used twice is also how a net
is joined.

Model read PSP's terminals in the netlist's order
-------------------------------------------------

The model bench's first run at tt read C_P as 1139 fF and C_N as 411 fF,
with pump_core extracted. PSP reports its terminal currents and capacitances
for the terminal that acts as drain, whichever way the netlist names it, and
the extraction writes half of the source fingers with VDD as drain. The
bench had taken css of those fingers, the saturated channel's source
capacitance at VDD, as capacitance at P.

Fix: the bench tells each channel terminal apart by its voltage (the higher
one of an NMOS and the lower one of a PMOS acts as drain) before it picks
cdd or css, cjd or cjs and the overlaps. C_P and C_N became 165.7 fF and
146.1 fF at tt.

Model cells without their avalanche current
-------------------------------------------

Summed over the devices alone, the channel currents (ids) of the main source
and main sink gave a mismatch 0.0099% higher than the circuit's at 2.5 V
(tt, extracted). The sink's drain current there also holds about 10 nA of
avalanche current into the substrate, which the replica sink carries as well
and the matching loop copies onto the source.

Fix: the model reads each cell's drain terminal current (ide), channel,
junction and avalanche together.

Signed mismatch of the opposite sign
------------------------------------

The mismatch and spread benches took the current of OUT with both currents
on as -i(vout), which is Idn - Iup, while the model and the plan's review
write eps = (Iup - Idn) / I. Set beside the model bench's own sweep, the
mismatch bench's signed curve was the model's mirror image. The rows read
magnitudes and sigmas and did not see it, but the signed spread figures of
the Monte Carlo runs before commit 3a530a2 (-1.577% at 0.5 V to +2.054% at
2.5 V) carry the wrong sign.

Fix: both benches take i(vout), which is Iup - Idn since a source current
above the sink's leaves OUT through vout. The Monte Carlo run of the
datasheet (commit 4507bd5) was made after the fix.

Phase wander in the noise-folding record
----------------------------------------

The first noise-folding runs gave an ideal pump 4 pA/rtHz between 10 and
100 kHz, where a third-order modulator's phase error should leave a few
hundredths of that. Two slow phase terms swamped the band. The one-LSB
dither, added white to the first accumulator, integrated into a phase
random walk, and the phase errors were taken about the sequence's own mean,
which differs from the word's fraction by the accumulators' end state over
the record and so left a phase ramp.

Fix: the dither is differenced before it is added, and the phase errors are
taken about the fraction that the 20-bit word gives. The ideal pump then
gives 0.037 pA/rtHz in that band, and a test holds the modulator's noise to
third-order shaping.

Array names with brackets in the schematics
-------------------------------------------

The unit arrays were first drawn as one instance named with a bus range,
such as MN[1..8]. It netlists to the eight units, but the kit symbols'
drc attribute passes the name to Tcl, which reads the brackets as a command
and printed an error each time a schematic was opened or drawn.

Fix: each array is one instance with a comma list of names (MN1,MN2,...),
which netlists to the same XMN1 to XMN8.

VBN at the release of its start-up bypass
-----------------------------------------

The pump bench's VBN steps down by about 100 uV at 0.88 us, when STB falls
and XMBY lets go of the VBN filter, and the step was read as the start of
its drift across the window. We ran the pump bench's first 1.3 us twice at
tt, as a plain ngspice deck on the configured netlists of ``signoff sim
signoff/brimatch.toml startup --corner tt`` (cells of commit 526e1ca), once
with XMBYD at 0.5 um and once at 1 um.

- Before the release VBN follows the reference diode IREF within 3 uV.
- With the 0.5 um dummy VBN lands at 801.456 mV and settles at 801.445 mV
  within 0.3 us, 132 uV below IREF. That offset is the DC current through
  the 330 kOhm filter, which at this corner is the simulator's 1 TOhm shunt
  on every node with the leakage of XMBY and the sink gates.
- With the 1 um dummy VBN lands 221 uV higher, at 801.666 mV, and then
  decays with the filter's 3.3 us time constant through the whole window.

So the first cut's dummy already lands VBN within 11 uV of its settled level,
and a larger one makes the release a drift. The dummy stays at 0.5 um. The
VBN drift of the pump bench comes instead from the measured cycles. In
``signoff sim signoff/brimatch.toml pump --corner tt`` on the same cells the
cycle averages of VBN rise with the length of DN pulses, by about 8.8 uV per
ns of negative phase error, and stay within 7 uV for positive ones. Between
the pulses they follow OUT's level, as the note "VBN filter capacitance
against the drift" shows.

Zero-error charge at the ends of the output range
-------------------------------------------------

The charge bench found a zero-error charge of 2.55 to 5.66 fC at 0.5 and
2.5 V over the three corners (commit ad95bc1, extracted core), against
2.5 fC and against 1.14 fC at 1.5 V. It is positive at both ends. At
slow_cold and 2.5 V the history term reached -2.69 fC, also past 2.5 fC.
Both figures are largest where IDLE stands 7.7 to 10.7 mV away from OUT and
the steering switches break before they make, which the idle buffer's offset
and the first cut's drivers leave.

Fix: none yet. The idle buffer and the drivers are being redesigned, and the
rows zero_charge_ends and history_ends stay in the pending list until the
charge bench has been run on the new cells.

Leakage read through the node shunt
-----------------------------------

The first leakage runs gave -66 pA at 1.5 V and -110 pA at 2.5 V at tt and at
slow_cold alike, a conductance of 44 pS from OUT to ground that did not
change with temperature. It was the project's shunt of 1 TOhm on every node,
on the nodes of the sense resistor's eight rhigh units, which all sit at
OUT's voltage at DC. A smaller gmin did not change the figure, a larger shunt
did.

Fix: the leakage bench sets the shunt to 1000 TOhm (66 fA at 1.5 V). Its
operating point still converged at every corner, and at tt the leakage at
1.5 V fell to 2 fA.

Charge figures of a run from another sequence
---------------------------------------------

A charge run made with three zero-error cycles before each point was read
by the post script after the sequence had been set back to two. The deck
holds the stimulus as it was written when the run was configured, and the
post script takes its windows from the sequence script as it is when the
run ends, so every window held the wrong cycle and the full scale came out
as -0.40 fC.

Fix: the post script of both charge benches fails when the waveform does not
end at the sequence's stop time, and names the mismatch. A test runs it on a
waveform of the three-cycle sequence.

Idle buffer: cascodes without a class AB output
-----------------------------------------------

Cascoding the buffer's mirrors (first step towards the class AB buffer)
brought IDLE within 2.6 mV of OUT at tt, but the output current with IDLE
50 mV off OUT stayed at 58 to 90 uA, since the output mirrors still copy
what the tails give.

Fix: the class AB boost described in the buffer's design note.

Idle buffer: tails raised from the difference of A and B
--------------------------------------------------------

We first raised the input tails in proportion to the rectified difference of
the currents in A and B. The boost passes through the pairs' transconductance,
so its loop gain depends on the corner and the input's level. Where it stayed
below one the buffer gave only 81 to 225 uA at 50 mV off OUT, because a larger
tail raises both sides of the pair and M13 kept sourcing 110 uA while the
buffer sank. Where it exceeded one, the operating point at slow_cold and
0.5 V sat with IDLE at VDD.

Fix: the rectified difference is fed into the mirror nodes A and B, adding to
the side that leads and taking from the other. Its loop gain is a ratio of
equal fingers (0.75 and 0.88), whatever the corner.

Idle buffer: rectifier copies of unequal fingers
------------------------------------------------

The first copies of A and B were single 1 and 2 um fingers against the 8 and
4 um fingers of M7 and M10. The narrow devices copied up to 1.5 times their
share, the rectifiers conducted at rest, and at slow_cold the buffer settled
with 20 degrees of phase margin and IDLE 7 mV below OUT.

Fix: the copies are whole fingers of the mirror devices, under cascodes of
their own, and explicit currents (MDZ1, MDZ2) set the dead zone.

Idle buffer: operating point lost with 2 um output fingers
----------------------------------------------------------

With M13 and M14 drawn as 64 fingers of 2 and 1 um, the buffer bench's
operating point failed at slow_cold and 0.5 V (gmin and source stepping), and
the transient fallback left IDLE at VDD. We did not find the cause.

Fix: 4 and 2 um fingers (32 each), with which every operating point of the
buffer bench converged at the three corners.

Idle buffer: short cascodes at fast_hot
---------------------------------------

With the cascodes at L = 0.5 um, IDLE sat 1.9 mV above OUT at fast_hot and
0.5 V. At 125 C the cascode on M12 let its drain follow A, and M12 copied
M11's current 1.3% high. A lower VCN, meant to give MC14 more headroom, put
M10 and M14 in triode and made it worse (2.7 to 13 mV).

Fix: every cascode at L = 1 um and twice its mirror device's width, with VCN
kept at 1.14 V (tt).

Buffer break offset read across a short
---------------------------------------

The row buffer_break_dc read IDLE minus the feedback input at the buffer
bench's operating point. That is the drop across the break inductor, a
short whenever the operating point converges, so it printed about 1e-13 mV
and could not fail, even where the operating point had fallen back to a
transient one.

Fix: the buffer bench holds a closed copy of the whole circuit beside the
broken one, and the row buffer_closed_dc compares the two copies' IDLE.

Idle buffer: faster rectifier for the runs of long pulses
---------------------------------------------------------

With the class AB buffer the acquisition bench still gave 81.4 and 70.3 mV at
tt against 50 mV. We took the rectifier copies at half of A and B instead of
a quarter, with the dead-zone currents and diodes doubled, so that X1 and X2
charge twice as fast. The runs gave 81.2 and 70.9 mV, and the buffer drew
another 6 uA at rest. The rectifier is not what lags: through a 20 ns pulse
the pump ramps IDLE at 5 mV/ns, and a loop that crosses over at 10 to 16 MHz
trails such a ramp by some 70 mV however much current it could give.

Fix: none kept. The row stays open with its best figure.

Idle buffer: capacitors on VCP and VCN
--------------------------------------

To hold the cascode gates against IDLE's steps we put 2 pF of MIM from VCP
to VDD and from VCN to VSS. The 1.8 and 2.2 uA bias currents took over a
microsecond to charge them, and when the acquisition bench's runs began IDLE
was still 0.45 V (0.5 V) and 1.4 V (2.5 V) from OUT. Holding VCP and VCN at
fixed voltages instead showed that they do not cause the slow tail after the
runs either.

Fix: no capacitors on VCP and VCN.

Idle buffer: symmetric boost for the charge history
---------------------------------------------------

With the class AB buffer the pump bench's charge history rose from 1.29 to
2.42 fC at tt. The source and sink boosts differ (loop gains 0.75 and 0.88,
dead zones 0.8 and 0.6 uA), so we first made them alike, both at 0.75 with
0.4 uA dead zones (MX2 four fingers, MDZ1 0.5/2 um, MDZ2 1.3/2 um). In a
shortened copy of the pump bench (the history pair alone after 1 us of
zero-error cycles, the same netlists, tt, plain ngspice) the history went
from 2.69 to 2.68 fC, and IDLE's recovery after either pulse was the same
to 0.1 mV. The boost is not the cause.

Fix: none kept from this attempt, see the next note.

Idle buffer: charge history from the input pairs' gate area
-----------------------------------------------------------

Integrating the meter current of the two measured cycles showed that the
history charge flows in the half cycle before the measured pulse (3.1 fC, of
which the pulse and the rest of the cycle take back 0.4 fC), while IDLE is still recovering
from the conditioning pulse and no switch changes over. IDLE moves the tails
of the input pairs, and the pairs' gate capacitance carries that motion into
OUT. The class AB buffer had doubled the pairs' gate area (40/1 and 80/1 um
against 20/1 and 40/1 um in the first cut), and the first cut, with half the
area and a slower recovery, left 1.61 fC in the same shortened copy.

Fix: the pairs are 20/0.5 and 40/0.5 um, the same W/L at a quarter of the
gate area, which gave 0.11 fC in the shortened copy. IDLE's recovery after
the pulses did not change.

UP's charge short at the top of the range with level-following drivers
----------------------------------------------------------------------

With the level-following drivers of commit 858429a the charge bench at tt
gave a zero-error charge of -1.26 fC at OUT 0.5 V and -12.16 fC at 2.5 V,
a slope kink of 1.10 and 1.92% and a history term of 1.33 and 5.45 fC. The
first cut's drivers had given +3.23 and +5.36 fC.

We took the charge of each zero-error cycle in the drivers bench by
integrating the channel currents of XSU and XSD, read off the bench's switch
tables as its post script reads them, over the bench's last two cycles. At
tt this gave +0.6 and -0.6 fC at 0.5 V and -11.6 and -13.0 fC at 2.5 V, close
to the charge bench. A copy of the same deck with IDLE tied to OUT by a 0 V
source, run in plain ngspice, gave -3.4 fC at 0.5 V and -6.9 fC at 2.5 V.

Cause: two terms of about equal size at 2.5 V.

- The exchange with IDLE. At 2.5 V IDLE then sat 9.3 mV below OUT, and the P
  switches, in triode there, both conduct for 240 to 430 ps at each
  changeover, which joins OUT to IDLE. P also moves by the same 9.3 mV each
  time it changes from IDLE to OUT. Together about -5 fC a cycle, which the
  idle buffer's offset set.
- A shorter current on OUT for UP than for DN. With IDLE at OUT, UP's current
  starts 93 ps after DN's and ends 28 ps after it at 2.5 V, and starts 100 ps
  before and ends 140 ps before it at 0.5 V. The widths differ by 63 ps at
  2.5 V and 35 ps at 0.5 V.

The attempts on the output stages, each on the drivers bench at tt on a
working copy of commit 858429a, with the charge from the integral above (two
cycles, real IDLE):

- Symmetric P edges from the pass gate. PMOS halves of the P pass gates
  7.5 um in place of 2.5 um, pull-downs 2 um in place of 3 um. The P gates
  crossed at mid-swing, and the charge at 2.5 V was -11.0 and -12.0 fC. The
  power rose to 154.2 uW at 2.5 V.
- VOP 50 mV nearer the threshold (RP 35 um in place of 70 um). The off edge
  reached the threshold later, the P overlap at 2.5 V grew to 261 to 470 ps
  and the charge was -11.8 and -13.1 fC.
- Faster P edges both ways (pull-downs 5 um, pass gates 4 and 6 um). The
  charge at 2.5 V fell to -14.3 and -15.6 fC and the power rose to 169 uW.
- Slower P pull-downs. At 1.5 um the charge was -9.0 and -9.9 fC at 2.5 V and
  -1.1 and -2.3 fC at 0.5 V, at 1 um -7.2 and -8.1 fC and -1.8 and -3.1 fC,
  with the P overlap at 0.5 V down to 24 ps at tt. With IDLE tied to OUT the
  1 um pull-downs gave -5.1 fC at 2.5 V.
- Slower N pull-ups as well (1.25 um with the 1.5 um pull-downs), so that
  both pairs have edges of one shape. The N pair broke by 3.1 ps at 2.5 V
  and DN's charge grew at both ends.
- P pull-downs 1.5 um and N pull-ups 4 um. The charge was -8.3 and -9.2 fC
  at 2.5 V and 0.0 and -1.9 fC at 0.5 V, the N pair's least overlap at 2.5 V
  rose from 40 to 78 ps and the power was 147.1 uW. On the charge bench at
  tt (commit eec3924) these drivers gave a zero-error charge of -2.80 and
  -8.72 fC, a kink of 1.58 and 1.46% and a history term of 2.84 and 4.41 fC
  at 0.5 and 2.5 V.

Fix: none kept. Every edge strength we tried moved the zero-error charge
from one end of the range to the other without removing it, and the last
set improved the top of the range on every figure and lost on every figure
at the bottom. The output stages stay at 3 um (P pull-downs) and 2.5 um (N
pull-ups).

Slope kink at the ends from IDLE's excursion
--------------------------------------------

On commit 49446b3 (class AB idle buffer with short input pairs) the charge
bench at tt gave a kink of -1.08% at 0.5 V and +1.81% at 2.5 V, a history
term of +0.20 and -2.96 fC and a zero-error charge of -3.78 and -5.44 fC.
IDLE now rests within 1.33 mV of OUT, but it still moves by about 6 mV per
ns of a pulse (-29.7 and +35.8 mV at 5 ns and 2.5 V).

We measured on a plain ngspice copy of the run folder of ``signoff sim
signoff/brimatch.toml charge --corner tt --at vout=2.5`` on that commit
(extracted pump_core and match_ota, the deck's own options), with OUT set
to 0.5 V for the bottom of the range. The copy runs three lead-in cycles,
then a +4 ns and a -4 ns point, each after two zero-error cycles, and has
0 V ammeters in the OUT and IDLE legs of the four steering switches, in the
buffer's input and output, in match_ota's OUT input and in the drivers'
IDLE pin. The slopes are the charge per ns of each point against the
zero-error cycle before it. The copy reads the charge bench's zero-error
charge to 0.01 fC and its kinks to 0.05%.

.. list-table::
   :header-rows: 1

   * - Copy (tt)
     - kink at 0.5 V (%)
     - kink at 2.5 V (%)
     - zero-error charge at 0.5 and 2.5 V (fC)
   * - as the circuit is
     - -1.13
     - +1.86
     - -3.79, -5.45
   * - IDLE driven from OUT by an ideal unity-gain source
     - +0.16
     - -0.48
     - -3.77, -6.91
   * - only the drivers' level replicas on an ideal copy of OUT
     -
     - +1.87
     - -5.41 at 2.5 V
   * - hold capacitor 60 pF in place of 20 pF
     - -0.43
     - +1.16
     - -3.62, -5.91
   * - RP 140 um in place of 70 um (VOP deeper)
     - -1.13
     - +1.75
     - -3.98, -5.65

Cause: the switch pair that is in triode at each end (P at 2.5 V, N at
0.5 V) exchanges charge between OUT and the displaced IDLE at its
changeovers, and does so more for the pulse that starts late than for the
one that leads. The late pulse finds IDLE displaced at both of its edges,
and at its start it also moves its node from IDLE to OUT, so the node's
capacitance takes its charge from OUT. The leading pulse finds IDLE
displaced only at its end, where the node's charge comes from IDLE.
Integrating the switch currents edge by edge against the copy with ideal
IDLE gives, at 2.5 V, +11.2 fC into OUT through XSU at the start of the late
UP pulse (IDLE 26 to 31 mV above OUT) and +7.9 fC at its end, against
-6.8 fC at the end of a leading UP pulse (IDLE 23 mV below OUT). At 0.5 V the N pair
gives -4.9 and -1.9 fC at the start and end of a late DN pulse and +1.9 fC
at the end of a leading one. The sink and source currents on OUT are
otherwise within 0.1 fC/ns of the ideal copy.

The candidates that the measurements rule out:

- The drivers' off levels. Replicas on an ideal copy of OUT moved the kink
  by 0.01%, so VOP and VON following IDLE do not matter.
- The buffer's input pairs. Their gate capacitance takes 0.20 to 0.28 fC
  per ns from OUT for both signs of pulse, a loss of 0.2% on both slopes
  that leaves the kink alone. Of the 1.13 fC that it takes during a +4 ns
  cycle at 0.5 V, 0.84 fC comes back in the next cycle, which is a part of
  the history term.
- PGATE and VBN. With IDLE ideal the sink and source slopes are 103.69 and
  103.18 fC/ns at 2.5 V against 103.8 uA of cell current, so neither cell
  loses current to an edge.

Overlap is not the whole of it. We estimate the node's charge at the start
of the late pulse (C_P times IDLE's step, about 5 fC at 2.5 V) alone at a
kink near 1.2%, and a deeper VOP, meant to shorten the P overlap, moved the
kink by 0.1%. A hold capacitor three times larger took out 38% of the kink
at 2.5 V and 62% at 0.5 V but slowed IDLE's recovery, so that the first zero-error cycle after the
+4 ns point carried -5.0 fC more than the steady one at 2.5 V, against
-1.3 fC with 20 pF.

Fix: a feed-forward of the pump's own steering into the idle buffer (Idle
buffer, Pulse feed-forward). While UP alone is high, one tail unit is steered
out of the mirror node A, and M13 gives eight times it, 100 uA, into IDLE.
While DN alone is high, a unit is steered into B and M14 takes 100 uA out of
IDLE. The loop corrects only the rest. The buffer takes UP and DN as two new
ports, and the model's list of the buffer's ports follows. The copies below
ran the same sequence at tt on the netlists of commit 49446b3 with the
buffer changed as listed.

.. list-table::
   :header-rows: 1

   * - Feed-forward (copy, tt)
     - kink at 0.5 and 2.5 V (%)
     - zero-error charge at 0.5 and 2.5 V (fC)
     - first zero-error cycle after +4 ns, less the steady one, at 2.5 V (fC)
   * - none
     - -1.13, +1.86
     - -3.79, -5.45
     - -1.31
   * - a unit switched at its drain into A on UP and into B on DN
     - -0.26, -0.96
     - -5.27, -10.14
     - -1.22
   * - the same, active only for UP without DN and DN without UP
     - -0.37, -3.08
     - -3.93, -5.18
     - -0.21
   * - as above, with half units
     - -0.55, -1.00
     - -4.16, -5.58
     - -0.89
   * - as above with full units, and quarter units that take the feed-forward
       back out of the rectifier nodes X1 and X2
     - -0.23, -2.95
     - -4.32, -5.64
     - -0.39
   * - units steered to A or B or to their rail, so that they never stop
     - -0.62, +0.07
     - -3.85, -5.58
     - -0.16
   * - as above with 0.5 and 1 um switches (kept)
     - -0.57, +0.15
     - -3.82, -5.49
     - -0.24

Driven alone for the whole pulse, the first version moved IDLE at the
zero-error pulses, where the A and B paths did not cancel, and the zero-error
charge grew. Gating each unit by the other request left the zero-error
cycles alone. A unit that is switched off at its drain lets that node go to
a rail, and at the next pulse the node's charge lands on B, where M14 turns
it into a sink that we estimate at 370 uA for the first nanosecond (IDLE
fell 16 mV at 2.5 V during a lone DN). The quarter units in the rectifier did not change
that, so the boost was not the cause. Units that flow to their rail through
dump switches between pulses bring both kinks within 0.7%. They draw 25 uA
more from VDD.

The charge bench at tt on commit e2c666d (``signoff sim
signoff/brimatch.toml charge --corner tt -j 2``) gave a kink of -0.43 and
+0.09%, a history term of -0.11 and -0.53 fC and a zero-error charge of
-3.83 and -5.53 fC at 0.5 and 2.5 V. The idle buffer's note gives the
charge rows of the present cells at every corner (Idle buffer, Results).

Current windows of UP and DN from the branch logic
--------------------------------------------------

With IDLE held at OUT by an ideal source (copy above), the charge through
XSU in a zero-error cycle exceeds the phase detector's 976 ps pulse by
27 ps at 0.5 V and 14 ps at 2.5 V, and that through XSD by 66 and 81 ps, so
DN's current window is 39 and 67 ps longer than UP's. The phase detector's
UP and DN edges agree within 0.1 ps.

The branch nodes of the drivers account for 33 ps of it at 2.5 V and 29 ps
at 0.5 V. SU_B's
pull-down turns on at the rise of up_even and SI_B's at the rise of up_odd,
52 ps later than the pulse. SD's pull-up turns on at the fall of dn_odd and
SI's at the fall of dn_even, 85 ps later. The first inverter's slower rise
lengthens both windows alike, but UP's pair reaches its pull-downs through
an inverter rise at the start and a pass-gate rise at the end, while DN's
pair takes a pass-gate fall at the start and an inverter fall at the end.
The rest, 34 ps at 2.5 V and 11 ps at 0.5 V, comes from the output stages
and the switches.

We gave the DN path two output inverters at the true branch's sizes, from
dn_even and dn_odd, and drove each N output stage from them (working copy
of commit 49446b3). SD then turns on at a fall after the rise of dn_even,
as SU_B turns on at the rise of up_even, so both pairs' windows pass the
same sequence of logic transitions. In the probe copy at tt the zero-error
charge went from -3.79 to -2.59 fC at 0.5 V and from -5.45 to -2.97 fC at
2.5 V, and the kink at 0.5 V from -1.13 to -0.85% (1.90% at 2.5 V). The
drivers bench at tt (``signoff sim signoff/brimatch.toml drivers --corner
tt -j 2`` on the working copy) kept make before break with N overlaps of
91 to 101 ps at 0.5 V and 31 to 43 ps at 2.5 V, but read 156.4 uW at 2.5 V
against 150 uW.

With the feed-forward buffer of commit e2c666d and the two inverters at
half size (1 and 0.5 um), the probe copy gave -2.54 fC at 0.5 V and
-3.00 fC at 2.5 V and kinks of -0.42 and +0.22%. The drivers bench at tt and
2.5 V (``signoff sim signoff/brimatch.toml drivers --corner tt --at
vout=2.5`` on that working copy) read 150.35 uW, with N overlaps of 57 to
75 ps.

At 1.5 V the same window difference leaves -2.86 fC in a zero-error cycle
of the probe copy at tt with the buffer of commit 49446b3 and -2.90 fC with
the feed-forward buffer, and the pump bench on commit e2c666d reads -2.81 fC
against the 2.5 fC of zero_charge_mid. The level-following drivers already
missed that row, and the feed-forward moves it by 0.04 fC.

Fix: not kept. Both versions miss driver_power at tt, and neither brings
the zero-error charge at 2.5 V within 2.5 fC. The output-stage part, which
the logic cannot balance, remains. Smaller branch stages in the DN path,
whose load the inverters halve, would buy the power back but no longer
match the UP path's transitions.

Clamp bench stopped on a step too small
---------------------------------------

With the idle buffer's input pairs at L = 0.5 um (commit 49446b3), the clamp
bench's return from the top rail stopped with "timestep too small" at tt
(``signoff sim signoff/brimatch.toml clamp --corner tt,slow_cold,fast_hot``)
and at three of the five crossings, during or just after OUT's fall of
28 mV/ns, so the rows startup_clamp, startup_clamp_max, ceiling_clamp_max
and ceiling_return_max had no value there. Run in plain ngspice with the
transient's largest step at 1 ns instead of 20 ns, the same deck ran to the
end at tt and fast_hot. A run with 0.2 ns steps up to the time of one
failure (tt, with the boost sizes of commit f816d21, which failed as well)
showed IDLE and the bias nodes moving smoothly.

Fix: the clamp bench holds its transient steps to 1 ns.

VBN filter capacitance against the drift
----------------------------------------

The cycle averages of VBN follow OUT's level through the measured window,
about 2.7 uV per mV at tt, and the history pair at the end takes OUT 20 mV
above the sweep. We doubled the VBN filter's MIM capacitance from 10.8 to
21.6 pF (sixteen 30 um units in place of eight) in a plain ngspice copy of
``signoff sim signoff/brimatch.toml pump --corner tt`` on the cells of
commit 49446b3. The drift fell from 90.7 to 44.4 uV, in proportion to the
capacitance, and the INL, the history term and the zero-error charge moved
by less than 0.03 fC or 0.001%. With 150 uV at fast_hot on the first cut,
the row would need about four times the capacitance, 43 pF, which adds about
29,000 um2 of MIM, as much as the whole IP's capacitors today. The drift
moves main and replica together, and 90 uV changes the current by about
0.07%, or 0.35 fC at full scale.

Fix: none kept. The filter stays at 10.8 pF and the row stays pending.

Idle buffer: boost gains against the clamp bench and the settling
-----------------------------------------------------------------

With the boost gains at 0.625 (source) and 0.75 (sink) of commit 49446b3,
the clamp bench's return from the top rail read 198.9 uA at fast_hot against
200 uA. While OUT falls at 28 mV/ns, IDLE trails it by up to 170 mV, and the
current into OUT grows with that lag. We ran three other pairs of gains on
working copies of the same commit, each with ``signoff sim
signoff/brimatch.toml clamp --corner fast_hot`` and ``signoff sim
signoff/brimatch.toml acquisition --corner fast_hot -j 2`` (clamp bench with
1 ns steps). These runs came before the buffer's feed-forward of UP and DN.

.. list-table::
   :header-rows: 1

   * - Gains, source and sink
     - Clamp return, fast_hot (uA)
     - First zero-error cycle less the steady one, fast_hot, 0.5 and 2.5 V (fC)
     - Least drive at 50 mV, sign-off corners (uA)
   * - 0.625, 0.75 (commit 49446b3)
     - 198.9
     - 1.82, 4.61
     - 217.8 source, 228.5 sink
   * - 0.75, 0.875 (commit 1336736's gains)
     - 132.2
     - 1.96, 10.32
     - 343.6
   * - 0.75, 0.75
     - 202.6
     - 1.82, 10.34
     -
   * - 0.625, 0.875
     - 139.0
     - 1.94, 4.62
     - 217.8 source, 344.8 sink

The sink gain sets the clamp bench's figure and the source gain sets the
settling after the runs, where the boost is slow to let go after the DN
pulses at 2.5 V. No pair meets the settling row at fast_hot.

Fix: gains of 0.625 and 0.875 (MX1 three fingers, MX2 five). The settling
row stays pending.

Model bench's output node at 2.5 V
----------------------------------

The model bench's deck for the capacitance at OUT drove OUT through a copy of
the pump bench's NMOS join switch, whose gate sits at VDD. At 2.5 V that
switch is off, and at slow_cold the operating point failed (``make signoff``
on commit 66d07b2), so the model rows had no value there. At tt the same deck
had converged with OUT only weakly held and read 85 fF at 2.5 V against
657 fF at 1.5 V.

Fix: the meter drives OUT at the pin, and a second source with the same AC
drives the join switch's far side, so that the sum of both currents gives
the node's charge as before. At 0.5 and 1.5 V the capacitances are those of
the old deck within 0.02 fF at tt and slow_cold, and at 2.5 V the deck reads
339 fF at tt and 341 fF at slow_cold.

Idle buffer: class AB boost on with a lone request
--------------------------------------------------

The buffer bench held UP and DN high, where the feed-forward units flow to
their rails. With UP or DN alone, the unit steered into A or B reached the
boost's quarter copies as 3.1 uA of difference between A and B, past the
dead zones of 0.8 uA (X1) and 0.6 uA (X2), so the boost ran for as long as
the request lasted. At tt and 1.5 V, X1 rose from 0.09 to 0.68 V with UP
alone and X2 fell from 3.19 to 2.52 V with DN alone. The boost's positive
loops multiplied the output stage's transconductance and moved the
crossover from 13 to 17 MHz up to 24 to 38 MHz, where the poles of the
mirror and cascode nodes took the margin. The same overdrive held IDLE off
OUT at DC.

The bench now runs the loop gain in every request state (commit a00312a).
On the cells of that commit, from plain ngspice copies of the bench's run
folder without the closed copy (the figures at tt and 1.5 V are those of
``signoff sim signoff/brimatch.toml buffer --corner tt --at vout=1.5``):

.. list-table::
   :header-rows: 1

   * - Corner
     - UP alone, least over 0.5 to 2.5 V (deg)
     - DN alone, least (deg)
     - IDLE - OUT at 1.5 V, UP alone and DN alone (mV)
   * - tt
     - 22.3
     - 7.9
     - +27.3, -37.2
   * - slow_cold
     - 25.6
     - 10.3
     - +21, -31
   * - fast_hot
     - 14.4
     - 3.0
     - +36, -48

The static overdrive was also most of the pending IDLE error through the
acquisition bench's runs of 20 ns pulses (66.9 to 106.9 mV in run F), which
the documents had put down to the loop's lag.

We tried two sizes of a unit that takes the feed-forward's share back out of
the rectifier node, steered and dumped like the feed-forward units. The
quarter units that the slope-kink work tried (note above) were switched off
at their drains and were dropped because they did not move the kink. Their
effect on the loop was not measured then.

- The quarter alone, 3.1 uA. The buffer bench on the extracted core met
  every state at the three corners with at least 73.3 deg, and IDLE sat
  within 3.5 mV of OUT with a lone request. In 20 schematic mismatch
  samples at ss, 3.0 V, -40 C with DN alone, two kept the sink rectifier
  conducting and read 28.0 and 31.8 deg (plain ngspice, the bench's loop
  with the kit's mismatch models, seeds 1 to 20). In a lone request the
  copies carry twice their resting current, and their mismatch grows with
  it against a dead zone of 0.6 uA.
- Twice the quarter, 6.25 uA. Margins as above, but IDLE rose to 29.1 mV
  above OUT at 0.5 V in the acquisition bench at fast_hot, against 26.3 mV
  with the size kept, since the boost comes in later.

Fix: MFX1 takes 4.7 uA out of X1 while UP alone is high, and MFX2 gives
4.7 uA to X2 while DN alone is high, the quarter and half that again (Idle
buffer, Rectifier share of the feed-forward). In the same plain ngspice
runs, 60 mismatch samples at ss, 3.0 V, -40 C and 1.5 V read at least
78.3 deg with DN alone and 79.0 deg with UP alone. 20 samples at each of
0.5, 1.5 and 2.5 V read at least 77.9 deg at tt, 78.5 deg at ss, 3.0 V,
-40 C and 74.6 deg at ff, 3.6 V, 125 C, in both lone states. One sample at
ss and 2.5 V found no operating point with DN alone. The same sample in a
closed-loop deck with both requests low found none either, with the old
buffer as well as the new one. The figures
of the sign-off corners are in the idle buffer's note.

Buffer bench's operating points at -40 C
----------------------------------------

With the loop gain run in all four request states, each run of the buffer
bench solves ten operating points of the two copies of the whole circuit.
At slow_cold and 1.5 V the one with both requests low was not found: gmin
stepping, source stepping and the transient start all failed, also from a
fresh start of the deck. At tt, 3.0 V, -40 C and 2.0 V, and at tt, 3.6 V,
-40 C and 0.5 and 1.0 V, the operating points with IDLE held 50 mV off OUT
failed in the same way. The same solves from the same deck converged at
every other corner and output voltage.

Fix: the bench gives both copies' IDLE a starting point at OUT
(``.nodeset``). Every one of these points then converged, with the figures
of the points that had converged before unchanged to the printed digits.
