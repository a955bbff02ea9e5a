# Switch drivers

switch_drivers turns UP and DN into the four gate signals of the steering switches in pump_core. Its schematic, xschem/switch_drivers.sch, is drawn by hand from the kit's symbols, one column for each inverter or pass gate. All devices are sg13_hv with L = 0.45 um.

![switch_drivers schematic](schematics/switch_drivers.png)

The picture is generated from the schematic by `make schematic-png` (xschem/plot_schematics.py) and committed with its generator.

## Design

UP and DN each feed one path of the same structure.

- An input inverter drives two branches. The true branch is a second inverter. The complement branch is an always-on pass gate in place of an inverter.
- A cross-coupled inverter pair at half the branch drive couples the two branch nodes.
- One output inverter on each branch drives one switch gate.

Each complementary pair must cross with a short overlap, so that the source or sink always has a path (make before break). The output inverters are skewed to give it. In the P pair the NMOS is strong against the PMOS, so the falling output, the switch that turns on, crosses VDD/2 first. In the N pair the PMOS is strong, so the rising output leads.

The P outputs drive the gates of XSU and XSI (sg13_hv_pmos, 40 um, 4 fingers) and the N outputs those of XSD and XSN (sg13_hv_nmos, 10 um, 2 fingers), each with 8 fF of wire. The sizing below was set when the switches were 32 and 8 um. The P gates are the heavier load, so the UP path is 1.5 times the DN path before the output stage.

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

## Hand-over in current

Each complementary pair must hand over make before break in current: on every edge both switches carry more than 1% of I (1 uA) for a short time. A crossing of the gate voltages at VDD/2 says nothing about this, because P and N sit near OUT. With OUT at 1.5 V a PMOS switch conducts only with its gate below about 0.6 V, and an NMOS switch only with its gate above about 2.4 V. The thresholds move with OUT, by about 1.3 V across the range.

benches/drivers.sp runs the whole circuit, with pump_core extracted, at OUT = 0.5, 1.5 and 2.5 V.

- UP and DN come from the bench phase detector in benches/pfd.spice. REF and DIV are PWL sources with 150 ps edges at 40 MHz, each through 1 kOhm.
- After a first cycle at 0 ns, which is left out, come two cycles each at +5 ns, -5 ns and 0 ns of phase error.
- After the transient the deck sweeps a bench copy of each switch in DC, gate from 0.2 V below ground to 0.2 V above the supply and source within 1.2 V of OUT, drain at OUT. The circuit's supplies are off for these sweeps, which keeps them to about 30 s.
- benches/drivers_post.py reads each switch's channel current off its table at the gate, P or N, and OUT or IDLE voltages of every time point. The drain is brought to the table's OUT by moving all three terminals together, which leaves out only the body effect of the shift (IDLE stays within 50 mV of OUT).
- The overlap of a changeover runs from the instant the switch that turns on passes 1 uA to the instant the switch that turns off falls below it. A negative overlap is a break. The post script also prints the largest excursion of P and N at a changeover and the slowest 10 to 90% gate edge. It stops with an error if a gate does not cross VDD/2 twice in each cycle, if the switches do not hand over within the window, or if a voltage leaves the tables.

| Figure | Meaning | Row |
|---|---|---|
| p_overlap_min_ps, p_overlap_max_ps | hand-over of XSU and XSI in current, every edge of UP | switch_make_p, at least 0 |
| n_overlap_min_ps, n_overlap_max_ps | hand-over of XSD and XSN in current, every edge of DN | switch_make_n, at least 0 |
| pn_difference_ps | largest difference of P and N overlap on corresponding edges | |
| p_excursion_mv, n_excursion_mv | largest step of P and N at a changeover | |
| edge_ps | slowest 10 to 90% edge at the four gates | |

## Results

The drivers are the first cut's, skewed at VDD/2 for 10 ps of overlap in voltage. In current they break on most edges. The figures are from `signoff sim signoff/brimatch.toml drivers --corner X --at vout=0.5,1.5,2.5`, on commit 26eeb60, with pump_core extracted and the other cells schematic. Run A of the README, with match_ota extracted too, gives the same figures within 6 ps.

| Figure | tt 0.5 V | tt 1.5 V | tt 2.5 V | slow_cold 0.5 V | slow_cold 1.5 V | slow_cold 2.5 V | fast_hot 0.5 V | fast_hot 1.5 V | fast_hot 2.5 V |
|---|---|---|---|---|---|---|---|---|---|
| P overlap, least (ps) | -120.6 | -88.2 | 85.7 | -130.2 | -99.9 | 114.7 | -119.1 | -83.0 | 78.3 |
| N overlap, least (ps) | 45.0 | -34.8 | -143.6 | 53.7 | -80.2 | -157.1 | 51.9 | -0.7 | -120.8 |
| P excursion (mV) | 118.7 | 126.9 | 57.1 | 114.7 | 121.9 | 57.0 | 136.8 | 143.7 | 72.0 |
| N excursion (mV) | 40.9 | 97.4 | 160.1 | 42.1 | 124.1 | 166.7 | 44.2 | 87.4 | 156.0 |

Both make-before-break rows are missed and stand in signoff/pending. During a break the source or sink charges its own node by up to 170 mV, and that charge goes to OUT or IDLE when the next switch closes. It is the same on every edge, so it shifts the charge per cycle by a constant and leaves the charge curve straight.

## Attempts at make before break

| Attempt | Drivers | Hand-over | Pump bench at tt |
|---|---|---|---|
| 1 | each gate from a NOR (P pair) or NAND (N pair) of its request and the other gate, two inverters after it, so a switch lets go only once its partner conducts | make before break at all three OUT and all three corners, least 32 ps, most 566 ps (OUT at 2.5 V, slow_cold) | inl_pct 0.22, history_fc 22.8 |
| 2 | attempt 1 with output stages twice as strong, edges of 150 ps, and the ten-to-one idle buffer | least 56 ps at tt, most 390 ps | inl_pct 0.46, full_scale_fc 479.8 |
| first cut, for comparison | skewed at VDD/2 | breaks of up to 157 ps | inl_pct 0.16, full_scale_fc 493.9, with the ten-to-one idle buffer |

The pump bench figures of this table are schematic runs (pump_core not yet extracted) of `signoff sim signoff/brimatch.toml pump --corner tt` on scratch copies of the tree. A guaranteed hand-over needs the switch that turns off to wait until its partner conducts. Because the conduction threshold moves by 1.3 V with OUT, the overlap that this costs grows to several hundred ps near the top of the range for the P pair and near the bottom for the N pair. During the overlap OUT and IDLE are joined through the two switches, while IDLE sits up to 38 mV from OUT at the end of a 5 ns pulse. The charge that flows between them grows with the pulse, which bent the charge curve (inl_pct 0.46% against 0.3% at tt) and took 4% off its slope. We keep the first cut's drivers. The third attempt, below, kept the overlap shorter with a fixed lead and faster edges.

## Power

The driver power budget is 150 uW at 40 MHz. The first cut drew 141 uW at tt and 178 uW at fast_hot on the schematic, from our own run of the same deck with the drivers on a separate supply, averaged over five cycles (32 um switches, before they were widened to 40 um).

## Third attempt: a tapped delay line

The third attempt times the hand-over open loop from a short delay line on each request, and drives the gates three times harder than the first cut. Its netlist is the device list xschem/src/switch_drivers.cir at commit 8d6d9f8, from before the schematics were drawn by hand.

- UP passes through four inverters. SU_B comes from a NOR of the second and fourth taps, so it falls with the second tap and rises only with the fourth. SI_B comes from the third tap through a NOR of the same size with its other input held low.
- DN passes through three inverters. SD comes from a NAND of the first and third taps, SI from the second tap through a NAND with its other input held high.
- Each NOR or NAND is followed by a predriver at fanout 3 and the output inverter.

On every edge the switch that turns on therefore starts one delay stage ahead of the switch that turns off, and the two paths after the taps are alike. In the UP line the lead is the falling delay of the third and fourth inverters, in the DN line the rising delay of the second and third. The stage that sets the lead of the falling DN edge has the lighter load, so its PMOS is 0.6 um against 1 um for the other.

| Stage | UP path, NMOS / PMOS (um) | DN path, NMOS / PMOS (um) |
|---|---|---|
| input inverter | 1 / 2 | 1 / 2 |
| second inverter | 1 / 2 | 0.6 / 1 |
| later delay inverters | 0.6 / 1.2 | 0.6 / 0.6 |
| NOR or NAND, each device | 1 / 3 | 1.5 / 2 |
| predriver | 2 / 4 | 1 / 2 |
| output inverter | 6 / 12 | 3 / 6 |

A first version had 1.2 um PMOS in both DN delay stages. Its falling DN edges broke by 2.1 ps at OUT = 2.5 V and tt, with the rising DN edges at 21 to 33 ps.

### Hand-over

The figures are from `signoff sim signoff/brimatch.toml drivers --corner X --at vout=0.5,1.5,2.5` on the whole circuit, with pump_core and match_ota extracted. Overlaps are the least and the most over the twelve changeovers of each pair.

| Figure | tt 0.5 V | tt 1.5 V | tt 2.5 V | slow_cold 0.5 V | slow_cold 1.5 V | slow_cold 2.5 V | fast_hot 0.5 V | fast_hot 1.5 V | fast_hot 2.5 V |
|---|---|---|---|---|---|---|---|---|---|
| P overlap, least (ps) | 28.0 | 47.3 | 58.4 | 36.2 | 51.5 | 74.7 | 24.0 | 48.2 | 52.8 |
| P overlap, most (ps) | 33.4 | 56.9 | 158.2 | 44.1 | 60.3 | 181.1 | 30.5 | 59.2 | 151.5 |
| N overlap, least (ps) | 78.2 | 52.4 | 39.0 | 82.0 | 58.2 | 23.9 | 85.8 | 63.3 | 54.9 |
| N overlap, most (ps) | 215.8 | 137.7 | 60.9 | 215.6 | 121.9 | 58.7 | 243.3 | 171.9 | 88.6 |
| P excursion (mV) | 51.6 | 44.6 | 77.0 | 46.5 | 45.7 | 68.7 | 55.3 | 42.4 | 83.5 |
| N excursion (mV) | 45.5 | 44.2 | 57.3 | 36.0 | 37.7 | 54.8 | 55.9 | 53.9 | 54.6 |
| slowest edge (ps) | 132.5 | 113.4 | 116.6 | 143.4 | 117.9 | 132.1 | 135.9 | 120.3 | 120.1 |

Both pairs make before break on every edge, at all three OUT and all three corners. The least overlap is 24 ps (P, fast_hot, 0.5 V) and the most 243 ps (N, fast_hot, 0.5 V).

On the P pair the overlap grows from about 30 ps at OUT = 0.5 V to 60 ps at 2.5 V on most edges, where the first cut's moved by 209 ps across the range. The spread that is left comes from the end of the range where a pair works in triode, the P pair at 2.5 V and the N pair at 0.5 V. There some edges take 140 to 240 ps, while others in the same run stay near the least value. We have not traced which edges take long, or why.

### Pump bench

One run of `signoff sim signoff/brimatch.toml pump --corner tt` on this tree, with pump_core and match_ota extracted, compares as follows with the first cut on the same tree.

| Figure | First cut | Third attempt |
|---|---|---|
| inl_pct | 0.102 | 0.213 |
| full_scale_fc | 495.7 | 490.4 |
| history_fc | 1.30 | 1.14 |

The bench holds OUT at 1.5 V, where the overlaps are 47 to 57 ps (P) and 52 to 138 ps (N). With these overlaps the INL doubles, and its rise of 0.11% is more than twice what the error budget allows for switch overlap, skew and injection together. We did not separate the share of the overlap from that of the faster edges. The rows still pass (linearity_typical at most 0.3%). The other figures of the run are power_mw 1.99 and vbn_drift_uv 93.2, the latter near the first cut's pending 94.8 uV. We did not run the pump bench at slow_cold or fast_hot.

### Power

The three times stronger outputs cost power. In a deck of the drivers alone, on the schematic, loaded by copies of the four switches with 8 fF each and their terminals on sources (OUT and IDLE at 1.5 V), with UP and DN pulsing for 1 ns every 25 ns, the drivers draw 223 uW at tt against 151 uW for the first cut in the same deck. With outputs, predrivers and the NOR and NAND gates scaled to two thirds they draw 174 uW there. Their edges slow to 142 to 170 ps, the fixed lead no longer covers them, and at tt the least overlaps fall to 3.3 ps (P, 0.5 V) and -3.0 ps (N, 2.5 V).

### Conclusion

A fixed lead with faster edges gives make before break in current on every edge at all OUT and corners, with 24 to 243 ps of overlap, shorter than attempt 1's 32 to 566 ps. It is not short enough for the charge curve. With 50 to 140 ps of overlap at OUT = 1.5 V the INL at tt doubles, and the drivers are about 50% over their power budget. Shorter overlaps across the whole range need either still faster gate edges, which the power budget does not allow, or a sense of the partner's conduction. A replica of the partner switch needs P and N, which are not ports of switch_drivers, so that route means a port change. We keep the first cut's drivers.
