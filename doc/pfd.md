# Bench phase detector

The pump benches take UP and DN from a phase detector on sg13_hv devices, so that the pulses reaching switch_drivers have real edges and a real reset pulse. It lives in benches/pfd.spice and is not part of the IP. It runs from the bench helpers' supply VDDB, which is set to the corner's VDD.

## Design

- Two positive-edge flip-flops with D tied high, one clocked by REF and one by DIV. Each is the six-gate NAND flip-flop with an active-low clear, so every node is static.
- When both flop outputs are high, the reset gate clears both flops through three inverters. The reset gate is a NOR of inverted copies of the flop outputs, which is the AND of the outputs.
- Each output has two inverters, the last one 2 um / 4 um, sized for about 20 fF.

The reset gate reads its own inverted copies of the flop outputs, and its two series stacks take the inputs in opposite order. In our first version the reset gate loaded the flop outputs directly. The leading flop then saw less Miller load than the lagging one, and UP width minus DN width came out 10 ps larger than the phase error for either sign. That is a step at zero phase, which the pump bench would read as nonlinearity.

| Port | Direction | Description |
|---|---|---|
| REF | input | reference clock, a rising edge sets UP |
| DIV | input | divided clock, a rising edge sets DN |
| UP | output | high from the REF edge until the reset, CMOS at VDDB |
| DN | output | high from the DIV edge until the reset, CMOS at VDDB |
| VDDB | supply | bench helper supply |
| VSSB | supply | ground |

## Operation

For a phase error phi > 0 (REF leads), UP is high for phi plus the reset pulse and DN for the reset pulse alone. For phi < 0 the roles swap. At phi = 0 both outputs give a reset-width pulse, so there is no dead zone. At the operating point both flops came up clear at all three corners. After a 200 ns supply ramp from 0 V with uic, as in the pump bench, both outputs stayed below 0.17 V until the first clock edge and the first cycle gave the right widths (tt).

## Check

The figures come from simulating benches/pfd.spice as written (schematic level) in ngspice-45, with a deck of our own that is not part of the project.

- REF and DIV at 40 MHz and 50% duty from PWL sources with 150 ps edges, each through 1 kOhm.
- 20 fF on UP and on DN.
- 22 cycles with phase errors 0, +1, -1, +5 and -5 ns in mixed order, each error in several positions of the sequence.
- Gear integration, reltol 1e-4, maximum step 10 ps. Widths are taken at VDDB/2.

Every cycle at every corner had exactly one UP and one DN pulse. UP width minus DN width equalled the phase error within 1 ps in every cycle, for both signs.

| Corner | Reset width, phi = 0 (ns) | Reset width, phi not 0 (ns) | UP rise / fall, 10-90% (ps) | VDDB current (uA) |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0.975 | 0.970 | 125 / 97 | 80 |
| slow_cold, 3.0 V, -40 C | 1.033 | 1.029 | 140 / 100 | 67 |
| fast_hot, 3.6 V, 125 C | 1.017 | 1.010 | 124 / 105 | 95 |

The first cycle after the operating point gives a reset pulse up to 15 ps longer than the steady value.
