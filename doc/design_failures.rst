Design failures
===============

Each note gives a failure met while building the first cut, its cause and the
fix. Figures are from the schematic, run with ``signoff sim`` or with plain
ngspice on the same netlists.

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
