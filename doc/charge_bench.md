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

Charge bench: `signoff sim signoff/brimatch.toml charge --corner tt,slow_cold,fast_hot -j 2` on commit ad95bc1. The 1.5 V lines are the pump bench, `signoff sim signoff/brimatch.toml pump --corner tt` (figures as in the check above) and `signoff sim signoff/brimatch.toml pump --corner slow_cold,fast_hot -j 2` on commit 715cabf. All come from the whole circuit with pump_core and match_ota extracted from their layouts and the other cells from their schematics. The same command at tt alone on commit 9e07933 gave the same figures to the printed digits.

| Corner | OUT (V) | full_scale_fc | full_scale_neg_fc | slope_neg_fc_per_ns | slope_pos_fc_per_ns | kink_pct | inl_pct | history_signed_fc | zero_fc | zero_offset_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 483.69 | 487.06 | 97.43 | 96.69 | -0.756 | 0.220 | -0.24 | 3.23 | 32.3 |
| tt | 1.5 | 495.66 | 497.29 | 99.44 | 99.12 | -0.321 | 0.102 | +1.29 | 1.14 | 11.4 |
| tt | 2.5 | 513.50 | 509.90 | 101.95 | 102.69 | +0.725 | 0.200 | -2.30 | 5.36 | 53.6 |
| slow_cold | 0.5 | 482.55 | 485.56 | 97.11 | 96.49 | -0.642 | 0.182 | +0.27 | 2.55 | 25.5 |
| slow_cold | 1.5 | 496.67 | 498.05 | 99.60 | 99.32 | -0.281 | 0.096 | +1.50 | 2.31 | 23.1 |
| slow_cold | 2.5 | 509.04 | 504.82 | 100.96 | 101.80 | +0.826 | 0.232 | -2.69 | 5.66 | 56.6 |
| fast_hot | 0.5 | 484.51 | 488.85 | 97.77 | 96.83 | -0.964 | 0.276 | -1.54 | 4.43 | 44.3 |
| fast_hot | 1.5 | 493.79 | 495.74 | 99.11 | 98.75 | -0.366 | 0.119 | +0.70 | 0.78 | 7.8 |
| fast_hot | 2.5 | 512.45 | 510.22 | 102.01 | 102.43 | +0.408 | 0.121 | -0.31 | 3.56 | 35.6 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| full_scale_ends | 450 to 550 fC | 482.55 fC | slow_cold, 0.5 V | met |
| kink_ends | at most 1% | 0.964% | fast_hot, 0.5 V | met |
| kink_mid | at most 1% | 0.366% | fast_hot | met |
| history_ends | at most 2.5 fC | 2.69 fC | slow_cold, 2.5 V | not met, pending |
| zero_charge_ends | at most 2.5 fC | 5.66 fC | slow_cold, 2.5 V | not met at any corner, pending |
| zero_charge_mid | at most 2.5 fC | 2.31 fC | slow_cold | met |

The 1.5 V figures come from the pump bench, whose ammeter reads 1.2% low as the check above shows. The kink changes sign across the range, from the negative half steeper at 0.5 V to the positive half steeper at 2.5 V, and comes within 0.04% of its limit at fast_hot and 0.5 V. The zero-error charge is positive everywhere. It is smallest at 1.5 V, where IDLE sits within 1.8 mV of OUT, and grows toward both ends, where IDLE is 7.7 to 10.7 mV away (above OUT at 0.5 V and below it at 2.5 V, from the leakage bench) and the steering switches break before they make. The history term takes the sign of the pump bench's at 1.5 V and the opposite sign at 2.5 V.

## Leakage and reference spur

The leakage bench holds UP and DN low through 1 kOhm, so that switch_drivers keep both currents on IDLE, and sets OUT from a bench source to 0.5, 1.5 and 2.5 V in turn. At each operating point it prints the current that the IP drives out of OUT (leak_low_na, leak_mid_na, leak_high_na, positive when it charges the loop filter up) and IDLE less OUT. The project's 1 TOhm node shunt would add 44 pS at OUT through the sense resistor's nodes, 66 pA at 1.5 V, so this bench sets the shunt to 1000 TOhm. There is no row on the leakage, and its figures are printed only.

`signoff sim signoff/brimatch.toml leakage --corner tt,slow_cold,fast_hot -j 2` on commit 452efbb, extracted core:

| Corner | at 0.5 V (nA) | at 1.5 V (nA) | at 2.5 V (nA) | IDLE - OUT at 0.5, 1.5, 2.5 V (mV) |
|---|---|---|---|---|
| tt | 0.0312 | -0.000002 | -0.0006 | 9.37, -1.37, -9.70 |
| slow_cold | 0.0002 | -0.00002 | -0.0184 | 8.09, -1.74, -9.76 |
| fast_hot | 2.467 | 0.230 | 0.122 | 10.72, -0.96, -7.68 |

The leakage is largest at fast_hot and 0.5 V (2.47 nA out of OUT), where IDLE stands 10.7 mV above OUT. We have not split it between the off switches' channels and their junctions.

In lock, the charge that the loop must balance each cycle is at most Q = |I_leak| T + |q0|, with T = 25 ns and q0 the zero-error charge. Counting q0 at full size gives a bound. In lock the phase error cancels q0 with charge delivered within a nanosecond of the same edge, which leaves a much smaller ripple. The charge arrives at the reference edge and leaves evenly over the cycle. At 40 MHz the filter is its 47 pF shunt C2 (84.7 Ohm, against 10 kOhm in the series branch), and R C2 is 19 periods, so OUT carries a sawtooth of

    V_pp = Q / C2,    V_1 = 2 Q f_ref |Z(f_ref)| = Q / (pi C2)

where V_1 is its fundamental. It frequency-modulates the VCO by K_VCO V_1, and the reference spur beside the carrier is

    spur = 20 log10(K_VCO V_1 / (2 f_ref))    dBc

which is -141.4 dBc for 1 fC at 1 MHz/V and rises by 20 dB for every factor of 10 in K_VCO. benches/spur.py computes the table below from the runs' logs: `python3 benches/spur.py LEAKAGE CHARGE PUMP --corner CORNER`, each argument the spec folder of one of the runs named above.

| Corner | OUT (V) | leakage (nA) | q0 (fC) | V_pp (uV) | V_1 (uV) | spur at 1 MHz/V (dBc) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 0.031 | 3.23 | 68.8 | 21.9 | -131.3 |
| tt | 1.5 | 0.000 | 1.14 | 24.3 | 7.7 | -140.3 |
| tt | 2.5 | -0.001 | 5.36 | 114 | 36.3 | -126.9 |
| slow_cold | 0.5 | 0.000 | 2.55 | 54.2 | 17.2 | -133.3 |
| slow_cold | 1.5 | 0.000 | 2.31 | 49.1 | 15.6 | -134.2 |
| slow_cold | 2.5 | -0.018 | 5.66 | 120 | 38.3 | -126.4 |
| fast_hot | 0.5 | 2.467 | 4.43 | 95.7 | 30.5 | -128.4 |
| fast_hot | 1.5 | 0.230 | 0.78 | 16.8 | 5.3 | -143.5 |
| fast_hot | 2.5 | 0.122 | 3.56 | 75.8 | 24.1 | -130.4 |

Leakage alone at fast_hot gives 0.062 fC a cycle at 0.5 V and 0.006 fC at 1.5 V, so the zero-error charge sets the spur everywhere. At 0.5 V and fast_hot the leakage gives 1.3 uV peak to peak (-166 dBc at 1 MHz/V).
