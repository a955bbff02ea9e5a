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
