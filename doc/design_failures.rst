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

With the ratio of eight the buffer gives these figures (schematic, ``signoff
sim signoff/brimatch.toml BENCH --corner X``):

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
