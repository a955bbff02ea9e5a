# Charge bench

The charge bench (benches/charge.sp) measures the charge per reference cycle against phase error with OUT near the ends of the output range, at 0.5 and 2.5 V. It runs the whole circuit through spice/brimatch.spice with the bench phase detector and the second-order loop filter, as the pump bench does at 1.5 V, and its post script is the pump bench's own code run on another sequence. The idle buffer's offset and the hand-over of the steering switches act most at the range ends, so these runs hold the full scale, the slope kink, the history term and the zero-error charge there. The leakage bench (benches/leakage.sp) gives the current out of OUT with both currents off, from which we estimate the reference spur.

## Start from the operating point

The pump bench ramps the supply with uic and waits about 0.9 us for the power-on timer and for IDLE. The charge bench starts from the operating point instead. An `.ic` on OUT without uic holds OUT at vout while the operating point is solved and lets it go when the transient starts. The loop filter's capacitors are open at DC, so the filter starts at vout as well and no join switch is needed. A `.nodeset` clears both flops of the phase detector, as in the drivers bench. At tt, slow_cold and fast_hot and at both voltages, ngspice needed dynamic gmin stepping and then converged.

A failed operating point falls back to a transient one and can leave a flop set. The deck therefore stops with an error when UP or DN is above VDD/2 at the first time point, or when OUT starts more than 1 mV from vout. In that case no figure is printed and the run fails.

## Sequence

REF and DIV start at 25 ns. Three zero-error cycles lead in, and the first measured window opens at 87.5 ns (T0 = 100 ns). benches/charge_sequence.py holds the sequence and writes benches/charge_stimulus.inc, and `make stimulus` rewrites it.

| Part | Cycles |
|---|---|
| lead-in, zero error, from 25 ns | 3 |
| phase sweep of 13 points, each after two zero-error cycles | 39 |
| -5 ns after two zero-error cycles, then +5 ns | 4 |
| +5 ns after two zero-error cycles, then +5 ns | 4 |

The sweep takes 0, -0.25, +0.25, -0.5, +0.5, -1, +1 and then every ns up to -4 and +4, in that order, with alternating signs as in the pump bench. The last two blocks give the -5 and +5 ns points of the sweep, and each is also the conditioning cycle of the history pair. The +5 ns cycle that follows it is measured against the same zero-error reference, the cycle before the conditioning one, exactly as the pump bench takes its pair. The run stops 150 ps after the last window, at 1262.65 ns.

Each cycle's charge is the integral of the ammeter current over a 25 ns window centred on the REF edge, less the charge of the zero-error cycle before it. The ammeter sits at the IP's OUT pin.

The deck holds the stimulus as it was written when the run was configured, while the post script takes its windows from the sequence script when the run ends. The post script therefore fails a run whose waveform does not end at the sequence's stop time.

## Figures

benches/charge_post.py prints the figures of benches/pump_post.py, computed on the charge bench's sequence, so both benches share one definition of every figure.

| Figure | Definition |
|---|---|
| full_scale_fc | net charge at +5 ns, as the pump bench and the specification take full scale |
| full_scale_neg_fc | minus the net charge at -5 ns |
| slope_neg_fc_per_ns, slope_pos_fc_per_ns | slope of a least-squares line through the sweep points of each half, the zero-phase point included in both |
| kink_pct | positive slope less negative slope, over their mean, in % |
| kink_abs_pct | magnitude of kink_pct, which the rows hold |
| history_signed_fc | +5 ns charge after a +5 ns cycle less that after a -5 ns cycle |
| history_fc | magnitude of history_signed_fc, which the rows hold |
| zero_fc | mean charge of the zero-error cycles from T0 up to the first phase error, not a difference |
| zero_abs_fc | magnitude of zero_fc, which the rows hold |
| zero_offset_ps | zero_fc over 100 uA. The loop settles where the phase error cancels it, at minus this figure |
| inl_pct, idle_step_pos_mv, idle_step_neg_mv, out_mean_v, power_mw and the rest | as in the pump bench, printed only |

The zero-error charge takes five cycles at the charge bench (T0 to the 0 ns point) and nine at the pump bench. Each line fits its own intercept, as the pump bench's fits do. A step at zero phase that both halves share (every non-zero point moved by the same charge) shows as a kink of 0.16% per fC. A step of opposite sign on the two halves steepens both alike and shows in the INL instead (0.19% of full scale per fC) but not in the kink.

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| full_scale_ends | charge.full_scale_fc | 450 to 550 fC | 0.5 and 2.5 V, every corner |
| kink_ends | charge.kink_abs_pct | at most 1% | 0.5 and 2.5 V, every corner |
| kink_mid | pump.kink_abs_pct | at most 1% | 1.5 V, every corner |
| history_ends | charge.history_fc | at most 2.5 fC | 0.5 and 2.5 V, every corner |
| zero_charge_ends | charge.zero_abs_fc | at most 2.5 fC | 0.5 and 2.5 V, every corner |
| zero_charge_mid | pump.zero_abs_fc | at most 2.5 fC | 1.5 V, every corner |

The specification prices a kink of d at zero phase at d/4 of full scale, so a kink of 1% costs 0.25%, half the linearity limit. Rows not met are listed in signoff/pending.

## Check against the pump bench at 1.5 V

We ran the charge bench once at 1.5 V and compared it with the pump bench, both at tt with pump_core and match_ota extracted. The pump bench ran as `signoff sim signoff/brimatch.toml pump --corner tt` with benches/pump.sp of commit f6afe07, and its figures are those of benches/pump_post.py of commit 452efbb on that run's pump.dat. The charge bench ran as `signoff sim signoff/brimatch.toml charge --corner tt --at vout=1.5` on commit 452efbb. The third column is the same bench with three zero-error cycles before each point in place of two (62 cycles from T0), run once on a working copy.

| Figure | pump bench | charge bench | charge bench, three zero cycles |
|---|---|---|---|
| full_scale_fc | 495.66 | 501.77 | 501.87 |
| full_scale_neg_fc | 497.29 | 503.36 | 503.28 |
| slope_neg_fc_per_ns | 99.438 | 100.66 | 100.64 |
| slope_pos_fc_per_ns | 99.118 | 100.34 | 100.35 |
| kink_pct | -0.321 | -0.315 | -0.281 |
| inl_pct | 0.102 | 0.103 | 0.083 |
| history_signed_fc | +1.295 | +0.926 | +0.949 |
| zero_fc | 1.141 | 1.125 | 1.125 |

The charge bench reads 1.2% more charge on both halves. Its ammeter sits at OUT, while the pump bench's sits behind its join switch. That switch and the hold switch add 559 fF at OUT at tt (.ac at 40 MHz of the two devices as benches/pump.sp draws them), 1.19% of the 47.06 pF shunt, and this share of each cycle's charge stays on them during the cycle. Scaled by that, the pump bench's full scale is 501.55 fC, 0.22 fC from the charge bench's. The kink, the INL and the zero-error charge agree within 0.007%, 0.001% and 0.02 fC.

The history term is 0.37 fC smaller in the charge bench. A third zero-error cycle changes it by only 0.02 fC, so the shorter gaps do not explain it. We have not separated the cause. A likely one is the charge that the pump bench's switch capacitance takes up in a +-5 ns cycle and returns through its ammeter as OUT relaxes over the next cycles, about 0.3 fC in the first of them (559 fF times the 0.6 mV by which OUT relaxes in one cycle). The third zero-error cycle moved the kink by 0.034% and the INL by 0.02%, so two zero-error cycles resolve the kink to a few hundredths of a percent against its 1% row. We keep two.

## Run time

Times are wall-clock from the run folder's command file to its log, one ngspice thread each, with other runs sharing the machine. The pump bench took 703 s (92,037 time points) at tt, 567 s at slow_cold and 508 s at fast_hot in the same session.

| Run | Corner | OUT (V) | Run time (s) | Time points |
|---|---|---|---|---|
| final | tt | 0.5 | 271 | 38,585 |
| final | tt | 2.5 | 266 | 38,379 |
| final | slow_cold | 0.5 | 280 | 40,600 |
| final | slow_cold | 2.5 | 275 | 40,597 |
| final | fast_hot | 0.5 | 241 | 36,649 |
| final | fast_hot | 2.5 | 245 | 36,435 |
| check | tt | 1.5 | 239 | 38,174 |
| three zero cycles | tt | 1.5 | 366 | 48,584 |
| eight lead-in cycles, first try | tt | 0.5 | 379 | 42,103 |

The six runs that CI adds take 26 minutes of CPU time together, about two pump bench runs. In the first try the zero-error charge of the first lead-in cycle was already within 0.02 fC of the measured cycles', so the lead-in was cut from eight cycles to three.

## Results

Run F of the datasheet, `make signoff` on commit 66d07b2: the charge bench at 0.5 and 2.5 V and the pump bench at 1.5 V, whole circuit with pump_core and match_ota extracted from their layouts and the other cells from their schematics. That commit holds the idle buffer's feed-forward of UP and DN and the level-following drivers.

| Corner | OUT (V) | full_scale_fc | full_scale_neg_fc | slope_neg_fc_per_ns | slope_pos_fc_per_ns | kink_pct | inl_pct | history_signed_fc | zero_fc | zero_offset_ps | idle_step_pos_mv, idle_step_neg_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 486.72 | 488.59 | 97.73 | 97.31 | -0.429 | 0.140 | -0.10 | -3.83 | -38.3 | -16.4, +11.0 |
| tt | 1.5 | 499.29 | 500.68 | 100.13 | 99.85 | -0.281 | 0.133 | +0.72 | -2.81 | -28.1 | -18.8, +13.5 |
| tt | 2.5 | 510.51 | 510.09 | 102.07 | 102.16 | +0.090 | 0.226 | -0.53 | -5.53 | -55.3 | -14.8, +15.9 |
| slow_cold | 0.5 | 484.30 | 485.93 | 97.20 | 96.84 | -0.367 | 0.140 | +0.14 | -2.88 | -28.8 | -13.8, +9.4 |
| slow_cold | 1.5 | 500.53 | 501.34 | 100.27 | 100.10 | -0.168 | 0.088 | +0.62 | -1.02 | -10.2 | -16.6, +12.7 |
| slow_cold | 2.5 | 506.33 | 505.50 | 101.19 | 101.29 | +0.102 | 0.223 | -0.80 | -2.55 | -25.5 | -12.6, +13.5 |
| fast_hot | 0.5 | 489.02 | 491.23 | 98.25 | 97.74 | -0.522 | 0.165 | -0.34 | -4.49 | -44.9 | -20.9, +13.5 |
| fast_hot | 1.5 | 497.40 | 499.38 | 99.85 | 99.45 | -0.394 | 0.181 | +0.67 | -3.40 | -34.0 | -23.4, +16.5 |
| fast_hot | 2.5 | 510.77 | 510.68 | 102.15 | 102.17 | +0.023 | 0.251 | +0.21 | -6.36 | -63.6 | -19.1, +18.5 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| full_scale_ends | 450 to 550 fC | 484.30 fC | slow_cold, 0.5 V | met |
| kink_ends | at most 1% | 0.522% | fast_hot, 0.5 V | met |
| kink_mid | at most 1% | 0.394% | fast_hot | met |
| history_ends | at most 2.5 fC | 0.80 fC | slow_cold, 2.5 V | met |
| zero_charge_ends | at most 2.5 fC | 6.36 fC | fast_hot, 2.5 V | not met at any corner, pending |
| zero_charge_mid | at most 2.5 fC | 3.40 fC | fast_hot | not met at tt and fast_hot, pending |

The 1.5 V lines come from the pump bench, whose ammeter reads 1.2% low as the check above shows. The zero-error charge is negative everywhere. DN's current window is 39 to 67 ps longer than UP's, about half of it from the drivers' branch logic and the rest from the output stages and the switches (Switch drivers, Current windows of UP and DN). With IDLE held by the feed-forward, the kink and the history term no longer follow IDLE's excursion.

Before the feed-forward, on commit ad95bc1 with the first cut's buffer and drivers, the same benches gave a positive zero-error charge of 0.78 to 5.66 fC, kinks of -0.96 to +0.83% and a history term of -2.69 fC at slow_cold and 2.5 V. On commit 49446b3, with the class AB buffer and the level-following drivers, the charge bench at tt gave kinks of -1.08 and +1.81%.

## Leakage and reference spur

The leakage bench holds UP and DN low through 1 kOhm, so that switch_drivers keep both currents on IDLE, and sets OUT from a bench source to 0.5, 1.5 and 2.5 V in turn. At each operating point it prints the current that the IP drives out of OUT (leak_low_na, leak_mid_na, leak_high_na, positive when it charges the loop filter up) and IDLE less OUT. The project's 1 TOhm node shunt would add 44 pS at OUT through the sense resistor's nodes, 66 pA at 1.5 V, so this bench sets the shunt to 1000 TOhm. There is no row on the leakage, and its figures are printed only.

Run L, `signoff sim signoff/brimatch.toml leakage --corner tt,slow_cold,fast_hot -j 2` on commit 08ad3fb, extracted core:

| Corner | at 0.5 V (nA) | at 1.5 V (nA) | at 2.5 V (nA) | IDLE - OUT at 0.5, 1.5, 2.5 V (mV) |
|---|---|---|---|---|
| tt | 0.278 | 0.188 | 0.302 | 0.80, -0.31, 0.38 |
| slow_cold | no operating point | | | |
| fast_hot | 3.870 | 1.257 | 1.326 | 1.33, -0.26, -0.33 |

At slow_cold the operating point failed at every voltage, and no figure was printed. The first cut's cells (commit 452efbb) leaked under 0.04 nA at tt and 2.47 nA at fast_hot and 0.5 V. The level-following drivers hold each off switch only about 0.2 V beyond its threshold at one end of the range, which is a possible path, but we have not split the leakage between the off switches' channels and their junctions.

In lock, the charge that the loop must balance each cycle is at most Q = |I_leak| T + |q0|, with T = 25 ns and q0 the zero-error charge. Counting q0 at full size gives a bound. In lock the phase error cancels q0 with charge delivered within a nanosecond of the same edge, which leaves a much smaller ripple. The charge arrives at the reference edge and leaves evenly over the cycle. At 40 MHz the filter is its 47 pF shunt C2 (84.7 Ohm, against 10 kOhm in the series branch), and R C2 is 19 periods, so OUT carries a sawtooth of

    V_pp = Q / C2,    V_1 = 2 Q f_ref |Z(f_ref)| = Q / (pi C2)

where V_1 is its fundamental. It frequency-modulates the VCO by K_VCO V_1, and the reference spur beside the carrier is

    spur = 20 log10(K_VCO V_1 / (2 f_ref))    dBc

which is -141.4 dBc for 1 fC at 1 MHz/V and rises by 20 dB for every factor of 10 in K_VCO. benches/spur.py computes the table below from the logs of run L and run F (the datasheet's runs): `python3 benches/spur.py build/.../leakage/spec build/signoff/brimatch/spec --corner CORNER`.

| Corner | OUT (V) | leakage (nA) | q0 (fC) | V_pp (uV) | V_1 (uV) | spur at 1 MHz/V (dBc) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 0.278 | -3.83 | 81.5 | 26.0 | -129.8 |
| tt | 1.5 | 0.188 | -2.81 | 60.0 | 19.1 | -132.4 |
| tt | 2.5 | 0.302 | -5.53 | 118 | 37.5 | -126.6 |
| fast_hot | 0.5 | 3.870 | -4.49 | 97.5 | 31.0 | -128.2 |
| fast_hot | 1.5 | 1.257 | -3.40 | 73.0 | 23.2 | -130.7 |
| fast_hot | 2.5 | 1.326 | -6.36 | 136 | 43.3 | -125.3 |

Leakage alone at fast_hot gives 0.097 fC a cycle at 0.5 V and 0.031 fC at 1.5 V, so the zero-error charge sets the spur everywhere. At 0.5 V and fast_hot the leakage gives 2.1 uV peak to peak.