# Switch drivers

switch_drivers turns UP and DN into the four gate signals of the steering switches in pump_core. It is an xschem leaf cell drawn from the device list xschem/src/switch_drivers.cir. All devices are sg13_hv with L = 0.45 um.

## Design

UP and DN each feed one path of the same structure.

- An input inverter drives two branches. The true branch is a second inverter. The complement branch is an always-on pass gate in place of an inverter.
- A cross-coupled inverter pair at half the branch drive couples the two branch nodes.
- One output inverter on each branch drives one switch gate.

Each complementary pair must cross with a short overlap, so that the source or sink always has a path (make before break). The output inverters are skewed to give it. In the P pair the NMOS is strong against the PMOS, so the falling output, the switch that turns on, crosses VDD/2 first. In the N pair the PMOS is strong, so the rising output leads.

The P outputs drive the gates of XSU and XSI (sg13_hv_pmos, 32 um, 4 fingers) and the N outputs those of XSD and XSN (sg13_hv_nmos, 8 um, 2 fingers), each with 8 fF of wire. The P gates are the heavier load, so the UP path is 1.5 times the DN path before the output stage.

The branches are sized so that their delays are close to those of the output stage, about 100 to 160 ps at tt. Each overlap is the difference between two paths, one with a rising branch edge and a falling output edge, the other the reverse. With similar stage delays, a shift of PMOS against NMOS strength moves both paths alike and the overlap stays put. The earlier sizing, with branches at two thirds of these and smaller outputs, was tuned for 15 to 20 fF. With the real switch loads it gives P overlaps of 35 to 46 ps and N overlaps of 22 to 31 ps at tt and slow_cold, and P and N up to 24 ps apart.

| Port | Direction | Description |
|---|---|---|
| UP | input | pump-up request from the phase detector, active high |
| DN | input | pump-down request from the phase detector, active high |
| SI_B | output | follows UP, gate of the PMOS switch from P to IDLE |
| SU_B | output | complement of UP, gate of the PMOS switch from P to OUT |
| SD | output | follows DN, gate of the NMOS switch from N to OUT |
| SI | output | complement of DN, gate of the NMOS switch from N to IDLE |
| VDD | supply | analog supply |
| VSS | supply | ground |

| Stage | UP path, NMOS / PMOS (um) | DN path, NMOS / PMOS (um) |
|---|---|---|
| input inverter | 1.5 / 3 | 1 / 2 |
| true branch inverter | 1.5 / 3 | 1 / 2 |
| complement pass gate | 1.4 / 2.8 | 0.95 / 1.9 |
| cross-coupled pair, each inverter | 0.75 / 1.5 | 0.5 / 1 |
| output inverters | 2 / 4.1 | 1.3 / 2.4 |

Three sizes are trims, and each moves the overlaps by a few ps.

- The pass gate sets the overlap on the rising edge against the falling edge. A pass gate 15% smaller shifts one against the other by 11 to 12 ps.
- The output PMOS of the P pair sets the P overlap. 0.1 um more takes about 3 ps off it.
- The output NMOS of the N pair sets the N overlap. 0.05 um less adds about 3 ps.

Resize them only together with a rerun at all corners.

## Measurement

benches/drivers.sp runs the whole circuit, brimatch from spice/brimatch.spice with the cells netlisted from the schematics and the wire loads given there.

- UP and DN come from the bench phase detector in benches/pfd.spice. REF and DIV are PWL sources with 150 ps edges at 40 MHz, each through 1 kOhm.
- OUT is held at 1.5 V by a voltage source, and IREF is 100 uA.
- After a first cycle at 0 ns, which is left out, come two cycles each at +5 ns, -5 ns and 0 ns of phase error. Each cycle gives one pulse on each output, and the bench stops with an error if any gate crosses VDD/2 more or fewer times.
- The flops of the phase detector start clear. The bench stops with an error if UP or DN is high at the operating point.

Crossings are taken at VDD/2 on the switch gates and edges from 10% to 90%. The P overlap is the time from the falling output's crossing to the rising output's crossing, and the N overlap the time from the rising output's crossing to the falling one's, so a positive overlap is make before break. The P and N overlaps are compared on corresponding edges, the rising edge of UP with the rising edge of DN and likewise for the falling edges.

| Figure | Meaning | Limit |
|---|---|---|
| p_overlap_min_ps, p_overlap_max_ps | overlap of SU_B and SI_B over all edges | 0 to 20 ps |
| n_overlap_min_ps, n_overlap_max_ps | overlap of SD and SI over all edges | 0 to 20 ps |
| pn_difference_ps | largest difference of P and N overlap on corresponding edges | 10 ps |
| edge_ps | slowest 10-90% edge at the four gates | about 100 to 250 ps |

The driver power budget is 150 uW at 40 MHz.

In a check on the earlier sizing, the overlaps came within 0.5 ps of a run with a 5 ps maximum time step and reltol 1e-4, and the edges within 2.5 ps. A run takes about 30 s.

## Results

The figures below are schematic figures, from the runs `signoff sim signoff/brimatch.toml drivers --corner tt`, `--corner slow_cold` and `--corner fast_hot`.

| Figure | tt, 3.3 V, 27 C | slow_cold, 3.0 V, -40 C | fast_hot, 3.6 V, 125 C |
|---|---|---|---|
| p_overlap_min_ps | 9.0 | 8.6 | 10.8 |
| p_overlap_max_ps | 12.0 | 12.8 | 13.1 |
| n_overlap_min_ps | 9.6 | 5.5 | 13.9 |
| n_overlap_max_ps | 11.0 | 6.7 | 16.0 |
| pn_difference_ps | 2.1 | 7.2 | 5.2 |
| edge_ps | 199.5 | 229.3 | 198.1 |
| driver power (uW) | 141 | 112 | 178 |

All limits hold at the three corners. The power comes from our own run of the same deck with the drivers on a separate supply, averaged over five cycles. It meets the budget at tt, and fast_hot draws 178 uW.

In our runs with the overlaps of every edge printed, each pair repeats within 0.3 ps from cycle to cycle on the falling edges and within 2.7 ps on the rising edges. The delay from UP or DN to the switch gates is 310 to 410 ps at tt.

## Crossing corners

We ran the same deck by hand at two crossings of process and temperature that are not signoff corners. Both miss.

| Figure | ff, 3.6 V, -40 C | ss, 3.0 V, 125 C |
|---|---|---|
| p_overlap_min_ps | 0.05 | 17.1 |
| p_overlap_max_ps | 5.0 | 33.0 |
| n_overlap_min_ps | 11.0 | -1.9 |
| n_overlap_max_ps | 16.9 | 8.4 |
| pn_difference_ps | 16.8 | 34.8 |
| edge_ps | 136.1 | 322.0 |

The miss at ff 3.6 V -40 C that the previous sizing had, 10.6 ps apart, still holds and is larger now. The P overlap falls to nearly zero and the N overlap rises. At ss 3.0 V 125 C the P overlap reaches 33 ps, the N overlap turns negative on the rising edges and the edges reach 322 ps. The previous sizing passed there with its lighter assumed loads.

At these crossings PMOS and NMOS strength shift against each other much more than at the signoff corners, where process and temperature partly cancel. The two output stages are skewed in opposite senses, so such a shift moves the P and N overlaps in opposite directions. Matching the branch delays to the output stage removes this only to first order.

## Switch thresholds

The overlap at VDD/2 describes the timing of the gate signals. The switches themselves conduct at other levels. With OUT at 1.5 V, P rests near 1.61 V, so a PMOS switch turns on well below VDD/2, and N rests near 1.46 V, so an NMOS switch turns on well above it. At the transitions P rises by up to 0.2 V and N falls by up to 0.2 V, at all three corners.
