# Switch drivers

switch_drivers turns UP and DN into the four gate signals of the steering switches in pump_core. Its schematic, xschem/switch_drivers.sch, is drawn by hand from the kit's symbols, with the reason for each size beside the device. All devices are sg13_hv. The logic and output stages use L = 0.45 um.

![switch_drivers schematic](schematics/switch_drivers.png)

The picture is generated from the schematic by `make schematic-png` (xschem/plot_schematics.py), which needs Xvfb.

## Design

The steering switches of pump_core turn on and off at gate voltages that move with P and N, and so with OUT, by about 1.3 V over the range. The drivers therefore do not swing their outputs rail to rail. Each gate swings between its on level at a rail and an off level that a small replica holds just beyond the point where the switch lets go.

- The P gates (SU_B, SI_B) swing from VSS, where the PMOS switches are on, up to VOP.
- The N gates (SD, SI) swing from VDD, where the NMOS switches are on, down to VON.

Both on levels are the rails, so the switches are as far into triode as before and the switch drop rows are unchanged.

### Logic

UP and DN each feed one path of the first cut's structure. An input inverter drives a true branch (an inverter) and a complement branch (an always-on pass gate), and a cross-coupled pair at half the branch drive aligns the two branch nodes. The branch nodes are full-swing CMOS levels.

### Output stages

Each P gate has an NMOS pull-down to VSS and a pass gate to VOP. VOP runs from about 0.5 V at the bottom of the range to about 1.9 V at the top, so an NMOS alone cannot reach it at the top and a PMOS alone cannot reach it at the bottom. The pass gate has both halves. Each N gate has a PMOS pull-up to VDD and a pass gate to VON, for the same reason.

The pull-down of the P gates and the pull-up of the N gates keep their full gate drive through the edge, while the pass gates lose drive as the gate nears its off level. The switch that turns on therefore leads the one that turns off.

### Levels

VOP and VON do not come from PR or NR, or from any node of the replica branch. The switch gates take up to about 0.25 pC an edge, and at 40 MHz that charge would load the matching loop's replica. Each level has its own replica and its own bias from IREF and PBIAS.

- A replica of P (MRS and MRP) is a PMOS switch at 3/100 of XSU, held on and fed 3 uA from PBIAS, the current density of the main switch. Its drain goes to IDLE. PR_L therefore follows P at every OUT, in triode at the top of the range and in saturation at the bottom.
- MTP, a copy of the switch device at twice its width and 0.37 uA, hangs from PR_L. Its gate XP is the gate voltage at which XSU carries 0.19 uA, where it lets go.
- An NMOS follower (MFO), whose gate sits one diode drop (MFD, at the follower's current density under load) and 0.1 V (RP) above XP, drives VOP. It sources the charge of the rising P gates, and 3 pF on VOP hold it between edges.
- The N level is the mirror image. NR_L follows N through MRN and MRR, XN is the gate voltage at which XSD carries 0.17 uA (MTN), and a PMOS follower (MGO) with its well on VON sinks the charge of the falling N gates into 2 pF.

By its sizes the N replica takes from IDLE about what the P replica puts in, about 2.6 uA each after the threshold branches' shares, so the idle buffer sees almost no net current from the drivers.

On the N side the diode MGD has its well on VDD and the follower MGO on its own source. The difference in body effect makes the drop from XN to VON largest at the bottom of the range and small at the top. That is the shape the hand-over needs. Near the bottom the N switches are 2 V from their on level and need a deep off level, near the top they are only 0.3 V from it.

The follower levels depend on the average current that the gates draw, which is fixed by the 40 MHz reference, since both pairs switch in every cycle. At rest the levels sit a little further from the switching point than in operation, which only turns the switches off harder.

| Port | Direction | Description |
|---|---|---|
| UP | input | pump-up request from the phase detector, active high |
| DN | input | pump-down request from the phase detector, active high |
| SU_B | output | complement of UP, gate of the PMOS switch from P to OUT, VSS to VOP |
| SI_B | output | follows UP, gate of the PMOS switch from P to IDLE, VSS to VOP |
| SD | output | follows DN, gate of the NMOS switch from N to OUT, VON to VDD |
| SI | output | complement of DN, gate of the NMOS switch from N to IDLE, VON to VDD |
| IDLE | inout | idle node, drain of both level replicas |
| PBIAS | input | PMOS bias from bias_mirrors |
| IREF | input | NMOS bias, the reference diode of bias_mirrors |
| VDD | supply | analog supply |
| VSS | supply | ground |

| Stage | UP path (um) | DN path (um) |
|---|---|---|
| input inverter, NMOS / PMOS | 1 / 2 | 1 / 2 |
| true branch inverter, NMOS / PMOS | 1 / 2 | 1 / 2 |
| complement pass gate, NMOS / PMOS | 0.95 / 1.9 | 0.95 / 1.9 |
| cross-coupled pair, each inverter | 0.5 / 1 | 0.5 / 1 |
| output, on-level device | NMOS 3 to VSS | PMOS 2.5 to VDD |
| output, pass gate to the off level, NMOS / PMOS | 2.5 / 2.5 | 2 / 2 |

| Level device | P side | N side |
|---|---|---|
| replica bias | MRS, PMOS 11.5 / 2.5 on PBIAS, 3 uA | MRN, NMOS 3.4 / 2.5 on IREF, 3 uA |
| replica switch | MRP, PMOS 1.2 / 0.45, gate on VSS | MRR, NMOS 0.3 / 0.45, gate on VDD |
| threshold device | MTP, PMOS 80 / 0.45, 8 fingers | MTN, NMOS 20 / 0.45, 4 fingers |
| threshold bias | MXS, NMOS 1 / 2.5 on IREF, 0.89 uA | MGS, PMOS 3.4 / 2.5 on PBIAS, 0.89 uA |
| diode and its bias | MFD, NMOS 1 / 0.45, with MFS, PMOS 2 / 2.5, 0.52 uA | MGD, PMOS 1 / 0.45, with MGK, NMOS 0.6 / 2.5, 0.54 uA |
| offset | RP, rhigh 0.5 / 70, 0.1 V | none |
| follower | MFO, NMOS 40 / 0.45 | MGO, PMOS 40 / 0.45, well on VON |
| follower bias | MFB, NMOS 1.2 / 2.5 on IREF, 1.1 uA | MGB, PMOS 4 / 2.5 on PBIAS, 1 uA |
| hold capacitor | CP1 to CP3, 3 pF | CN1 and CN2, 2 pF |

## Hand-over in current

Each complementary pair must hand over make before break in current: on every edge both switches carry more than 1% of I (1 uA) for a short time. In saturation, at the bottom of the range for the P pair and the top for the N pair, the source or sink node also follows the gates, which helps the hand-over. In triode, at the other end, both gates must lie inside the conduction window while they cross.

benches/drivers.sp runs the whole circuit, with pump_core extracted, at OUT = 0.5, 1.5 and 2.5 V.

- UP and DN come from the bench phase detector in benches/pfd.spice. REF and DIV are PWL sources with 150 ps edges at 40 MHz, each through 1 kOhm.
- After a first cycle at 0 ns, which is left out, come two cycles each at +5 ns, -5 ns and 0 ns of phase error.
- After the transient the deck sweeps a bench copy of each switch in DC, gate from 0.2 V below ground to 0.2 V above the supply and source within 1.2 V of OUT, drain at OUT. The circuit's supplies are off for these sweeps.
- benches/drivers_post.py reads each switch's channel current off its table at the gate, P or N, and OUT or IDLE voltages of every time point. The drain is brought to the table's OUT by moving all three terminals together, which leaves out only the body effect of the shift (IDLE stays within 50 mV of OUT).
- Each gate's edges are timed where it crosses the middle of its own swing, since the P gates never reach VDD/2 and the N gates never fall to it. The edge time is 10 to 90% of the gate's resting swing, the time-weighted median of each half of its range.
- The overlap of a changeover runs from the instant the switch that turns on passes 1 uA to the instant the switch that turns off falls below it. A negative overlap is a break. The post script stops with an error if a gate swings less than 0.2 V, does not cross its mid level twice in each cycle, if the switches do not hand over within the window, or if a voltage leaves the tables.

The drivers share VDD with the rest of the circuit, so the bench reads their power from a copy on its own supply. The copy has its own phase detector on the same clock sources, takes PBIAS, IREF and IDLE from the circuit, and drives bench copies of the four switches with their 8 fF wire loads, whose channel terminals follow the circuit's P, N, OUT and IDLE. The post script averages its supply power over five whole cycles from 35 ns, in each of which both pairs switch twice.

| Figure | Meaning | Row |
|---|---|---|
| p_overlap_min_ps, p_overlap_max_ps | hand-over of XSU and XSI in current, every edge of UP | switch_make_p, at least 0 |
| n_overlap_min_ps, n_overlap_max_ps | hand-over of XSD and XSN in current, every edge of DN | switch_make_n, at least 0 |
| pn_difference_ps | largest difference of P and N overlap on corresponding edges | |
| p_excursion_mv, n_excursion_mv | largest step of P and N at a changeover | |
| edge_ps | slowest 10 to 90% edge at the four gates | |
| p_off_v, n_off_v | off level of the P gates (the lower of the two) and of the N gates (the higher) | |
| power_uw | power of the drivers with their level circuits at 40 MHz | driver_power, at most 150 at tt |

## Results

All figures below are from the whole circuit with pump_core and match_ota extracted and the other cells schematic, on the netlists of commit d0c8a10. The drivers bench at tt was run again on commit 576984b, whose deck also starts the power copy's phase detector clear, and gave the same figures to the printed digits. The drivers figures come from `signoff sim signoff/brimatch.toml drivers --corner X --at vout=0.5,1.5,2.5`. Overlaps are the least and the most over the twelve changeovers of each pair.

| Figure | tt 0.5 V | tt 1.5 V | tt 2.5 V | slow_cold 0.5 V | slow_cold 1.5 V | slow_cold 2.5 V | fast_hot 0.5 V | fast_hot 1.5 V | fast_hot 2.5 V |
|---|---|---|---|---|---|---|---|---|---|
| P overlap, least (ps) | 60.3 | 93.5 | 243.2 | 51.7 | 77.9 | 284.6 | 86.7 | 124.0 | 239.6 |
| P overlap, most (ps) | 109.8 | 140.6 | 433.2 | 98.5 | 128.1 | 507.2 | 153.5 | 179.0 | 434.0 |
| N overlap, least (ps) | 128.1 | 135.7 | 40.1 | 112.6 | 104.0 | 39.2 | 121.3 | 126.8 | 66.3 |
| N overlap, most (ps) | 142.4 | 152.5 | 102.5 | 163.5 | 151.5 | 85.2 | 145.7 | 161.7 | 121.9 |
| P excursion (mV) | 35.9 | 25.7 | 32.8 | 28.7 | 23.8 | 32.4 | 44.9 | 27.6 | 32.6 |
| N excursion (mV) | 39.5 | 25.4 | 63.0 | 32.8 | 33.7 | 66.5 | 48.1 | 26.9 | 54.3 |
| slowest edge (ps) | 252 | 244 | 326 | 275 | 335 | 405 | 255 | 256 | 328 |
| P off level, VOP (V) | 0.584 | 0.719 | 1.896 | 0.569 | 0.678 | 1.874 | 0.634 | 0.818 | 1.979 |
| N off level, VON (V) | 0.594 | 1.652 | 2.650 | 0.714 | 1.947 | 2.423 | 0.426 | 1.384 | 2.717 |
| power (uW) | 133.4 | 125.4 | 148.9 | 106.2 | 98.1 | 123.8 | 167.9 | 160.1 | 181.7 |

Both pairs make before they break on every edge, at all three OUT and all three corners. The least overlap is 39.2 ps (N, slow_cold, 2.5 V), where the first cut's drivers broke by up to 161 ps. The steps of P and N at a changeover are at most 67 mV, against up to 167 mV with the first cut. The power row (driver_power, at most 150 uW) holds at tt alone, with 148.9 uW as its worst, at OUT = 2.5 V where the P gates swing 1.9 V. The fast_hot figures are printed for reference.

The P pair at the top of the range keeps long overlaps, 240 to 507 ps. There its switches are in triode, VOP sits only 0.2 V beyond their threshold, and the rising gate crosses the threshold near the end of its edge. Near the middle of the range, where the pump bench runs, the overlaps are 78 to 179 ps.

The same drivers with the pulse feed-forward in the idle buffer (Idle buffer, Pulse feed-forward), which adds 3 um of gate to UP and DN, gave the figures below in `signoff sim signoff/brimatch.toml drivers --corner tt,slow_cold,fast_hot -j 2` on commit e2c666d, from the schematic with pump_core and match_ota extracted.

| Figure | tt 0.5 V | tt 1.5 V | tt 2.5 V | slow_cold 0.5 V | slow_cold 1.5 V | slow_cold 2.5 V | fast_hot 0.5 V | fast_hot 1.5 V | fast_hot 2.5 V |
|---|---|---|---|---|---|---|---|---|---|
| P overlap, least (ps) | 63.2 | 87.7 | 285.2 | 48.3 | 67.6 | 348.1 | 88.4 | 118.8 | 292.8 |
| P overlap, most (ps) | 110.6 | 136.6 | 429.9 | 96.7 | 121.9 | 490.5 | 150.8 | 177.2 | 435.1 |
| N overlap, least (ps) | 128.5 | 134.6 | 42.2 | 132.9 | 110.9 | 38.6 | 129.7 | 124.6 | 67.3 |
| N overlap, most (ps) | 142.7 | 152.3 | 92.0 | 161.1 | 144.7 | 89.2 | 142.0 | 148.2 | 114.7 |
| P excursion (mV) | 35.8 | 24.7 | 19.2 | 28.5 | 24.0 | 21.6 | 45.0 | 26.6 | 23.3 |
| N excursion (mV) | 14.0 | 10.9 | 63.7 | 11.4 | 27.2 | 66.0 | 20.3 | 15.8 | 54.2 |
| slowest edge (ps) | 252 | 243 | 317 | 275 | 326 | 398 | 254 | 250 | 316 |
| P off level, VOP (V) | 0.583 | 0.719 | 1.900 | 0.568 | 0.678 | 1.883 | 0.632 | 0.818 | 1.982 |
| N off level, VON (V) | 0.595 | 1.653 | 2.652 | 0.710 | 1.948 | 2.424 | 0.427 | 1.383 | 2.724 |
| power (uW) | 133.5 | 124.9 | 148.6 | 106.3 | 97.8 | 123.7 | 168.0 | 159.5 | 181.4 |

Both pairs still make before they break everywhere, with 48.3 ps (P, slow_cold, 0.5 V) and 38.6 ps (N, slow_cold, 2.5 V) as the least overlaps. driver_power holds at tt with 148.6 uW. The fast_hot power is printed for reference, as before.

Other benches on the netlists of commit d0c8a10:

| Figure | Run | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|---|
| sink_switch_mv, drop of XSD at 100 uA, OUT 0.5 V | `signoff sim signoff/brimatch.toml headroom --corner tt,slow_cold,fast_hot` | 15.9 | 14.1 | 19.2 | at most 30 |
| source_switch_mv, drop of XSU at 100 uA, OUT 2.5 V | as above | 20.7 | 20.3 | 22.8 | at most 30 |
| pump.inl_pct | `signoff sim signoff/brimatch.toml pump --corner tt` | 0.143 | | | at most 0.3 at tt |
| pump.history_fc | as above | 1.61 | | | at most 2.5 |
| pump.full_scale_fc | as above | 494.3 | | | 475 to 525 at tt |
| pump.power_mw | as above | 1.90 | | | at most 2.1 at tt |
| model.error_pp | `signoff sim signoff/brimatch.toml model --corner tt` | 0.0011 | | | at most 0.5 |

The pump bench was not run at slow_cold or fast_hot. Against the first cut's drivers on the same core (inl_pct 0.102, history_fc 1.30, power_mw 1.92 at tt) the INL rises by 0.04% of full scale, within the 0.05% that the error budget allows for overlap, skew and injection together, and the history term by 0.3 fC. The whole circuit draws 20 uW less.

## Current windows of UP and DN

The charge of a zero-error cycle is I times the difference of UP's and DN's current windows on OUT. With IDLE held at OUT by an ideal source, in a shortened copy of the charge bench at tt on commit 49446b3, the window of XSU exceeds the phase detector's 976 ps pulse by 27 ps at 0.5 V and 14 ps at 2.5 V, and that of XSD by 66 and 81 ps. UP and DN from the phase detector agree within 0.1 ps. DN's window is therefore 39 ps longer than UP's at 0.5 V and 67 ps longer at 2.5 V, which gives the zero-error charge of -3.8 and -5.5 fC that the charge bench reads at tt. At 1.5 V the same difference leaves -2.8 fC in the pump bench at tt (commit e2c666d), against 2.5 fC for zero_charge_mid.

About 30 ps of it comes from the branch logic. Each pair's on-level devices are switched by edges of the branch nodes, and the two paths use different transitions.

| Pair | Window opens at | Window closes at | Lengthening at 2.5 V, tt (ps) |
|---|---|---|---|
| P (UP) | rise of up_even, inverter after the input inverter's fall | rise of up_odd, pass gate after the input inverter's rise | 52 |
| N (DN) | fall of dn_odd, pass gate after the input inverter's fall | fall of dn_even, inverter after the input inverter's rise | 85 |

The input inverter's slow rise lengthens both windows alike. The rest, DN's window less UP's, is the inverter's rise and fall less the pass gate's, 27 ps at tt and 2.5 V. The remaining 34 ps at 2.5 V and 11 ps at 0.5 V come from the output stages and the switches, largest where the 40 um P switch is in triode, whose channel charge we estimate at about three times that of the N switch at the bottom of the range.

Two output inverters on dn_even and dn_odd make the N pair's windows pass the same transitions as the P pair's, and took the zero-error charge to -2.5 and -3.0 fC in the shortened copy at tt. At tt and 2.5 V they cost 7.5 uW at the true branch's sizes and 1.7 uW at half of them, which put the drivers at 156.4 and 150.4 uW, over driver_power, so they are not in the schematic (design failures note "Current windows of UP and DN from the branch logic").

## Earlier drivers

The first cut's drivers were inverter chains with rail-to-rail outputs, skewed at VDD/2. In current they broke on most edges, by up to 131 ps (P pair, OUT at 0.5 V) and 161 ps (N pair, OUT at 2.5 V) at slow_cold, because the gates crossed at a fixed level while the switches' conduction thresholds moved with OUT.

Three attempts before this design kept rail-to-rail outputs and are recorded in the design failures note "Make-before-break drivers bent the charge curve".

| Attempt | Drivers | Hand-over | Pump bench at tt |
|---|---|---|---|
| 1 | each gate from a NOR or NAND of its request and the partner's gate | least 32 ps, most 566 ps | inl_pct 0.22, history_fc 22.8 |
| 2 | attempt 1 with output stages twice as strong | least 56 ps at tt, most 390 ps | inl_pct 0.46 |
| 3 | a fixed lead from a tapped delay line, edges three times faster | least 24 ps, most 243 ps | inl_pct 0.213, history_fc 1.14, drivers about 50% over their power budget |

Attempts 1 and 2 were schematic runs, attempt 3 had pump_core and match_ota extracted. A lead or a guarded hand-over that does not know where the switch conducts must cover the whole 1.3 V movement of the thresholds, so its overlap grows at one end of the range or another. The present drivers move the crossing with the switched node instead.
