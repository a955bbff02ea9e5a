# Pump bench

The pump bench (benches/pump.sp) runs the whole circuit with the bench phase detector and the second-order loop filter, and measures the charge that each reference cycle delivers into the filter. It is the longest run of the project, so its sequence and tolerances were set from measured run times.

## Sequence

Both supplies ramp up in 200 ns. The loop filter starts at 1.5 V through the kit capacitors' own initial condition and is joined to OUT by a bench NMOS switch at 250 ns, once the supply is up. Joined from the start, it lost about 0.45 V into VDD through the drain junctions of the source switches during the ramp, and the measurement ran near 1.4 V. From the join until 0.9 us a second bench switch also holds OUT at a 1.5 V source, while the IP's power-on timer bypasses the VBN filter and the OTA's sense filter (about 0.9 us) and IDLE catches up with OUT. Without this hold, the changeovers of the first cycles, with IDLE still far from OUT, left OUT near 1.45 V when the window opened. REF and DIV start at 0.1 us with zero phase error, so the phase detector is reset while the IP settles.

| Part | Cycles |
|---|---|
| settling, zero error, from 0.1 us | 36 |
| phase sweep, 15 points, each after four zero-error cycles | 75 |
| +5 ns after a +5 ns cycle, after four zero-error cycles | 6 |
| +5 ns after a -5 ns cycle, after four zero-error cycles | 6 |
| trailing zero-error cycles | 2 |

The sweep takes 0, -0.25, +0.25, -0.5, +0.5, -1, +1 and then every ns up to -5 and +5, in that order. The points inside 1 ns resolve the kink where the reset pulse overlaps UP and DN. The signs alternate, so that no net current flows through the loop filter's 10 kOhm for long. Run in order of phase, the sweep had moved OUT by 40 mV, most of it the drop across that resistor. The first measured window opens at 1.0 us and the run stops at 3.225 us. benches/pump_sequence.py holds the sequence and writes the clock stimulus. benches/pump_post.py integrates the ammeter current over each 25 ns window centred on the reference edge and subtracts from each measured cycle the zero-error cycle before it (for the history pair, the zero-error cycle before the conditioning cycle). It prints the mean of OUT over the measured windows (out_mean_v, a row of 1.49 to 1.51 V) and its extremes. A 5 ns pulse alone steps OUT by 10.6 mV on the 47 pF shunt, which the extremes include.

A least-squares line through the 15 points turns a kink d at zero phase into an INL of 0.29 d.

## Kink, history sign and zero-error charge

The post script also prints the slope kink (kink_pct, the positive half's slope less the negative half's over their mean, each a least-squares line through its half of the sweep with the 0 ns point in both), the signed history term (history_signed_fc, after a +5 ns cycle less after a -5 ns one) and the zero-error charge (zero_fc, the mean charge of the nine zero-error cycles from the first window to the 0 ns point, and zero_offset_ps, that charge over 100 uA). The rows kink_mid and zero_charge_mid hold the magnitudes to 1% and 2.5 fC. The charge bench (Charge bench note) takes the same figures with the same code at 0.5 and 2.5 V.

At tt (`signoff sim signoff/brimatch.toml pump --corner tt`, figures from benches/pump_post.py of commit 452efbb, extracted core) the bench gives slopes of 99.44 fC/ns (negative half) and 99.12 fC/ns (positive half), a kink of -0.321%, a history term of +1.29 fC and a zero-error charge of 1.14 fC (11.4 ps). The run took 703 s with other runs sharing the machine. The charge bench note gives these figures at slow_cold and fast_hot as well.

The ammeter sits behind the join switch. The join and hold switches add 559 fF at OUT at tt, 1.19% of the 47.06 pF shunt, and each cycle leaves that share of its charge on them, so the bench reads the charge at OUT's pin 1.2% low. The charge bench, whose ammeter is at the pin, reads 501.77 fC at +5 ns and 1.5 V against this bench's 495.66 fC.

## Run time

The runs in the table below are the schematic at tt on this machine, one ngspice thread each, and were made on the first cut's 11-point sweep. With 15 points and the extracted core, `signoff sim signoff/brimatch.toml pump --corner tt` took 13 minutes with other runs sharing the cores.

| Run | Simulated | Settings | Time points | Run time |
|---|---|---|---|---|
| first sequence, measured windows from 1.5 us, with a stand-in driver of plain inverters and a loop filter that had not kept its initial charge, plain ngspice, machine loaded by other runs | 3.225 us | gear, reltol=1e-4, chgtol=1e-18, step at most 50 ps | 190,248 | 33.4 min |
| measured windows from 1.0 us, `signoff sim ... pump --corner tt` | 2.725 us | gear, reltol=1e-4, chgtol=1e-17, step at most 100 ps | 113,495 | 18.1 min |
| first 1.26 us only, plain ngspice | 1.26 us | gear, reltol=1e-4, abstol=1e-13, chgtol=1e-17, step at most 100 ps | 43,608 | 477 s |
| first 1.26 us only, plain ngspice | 1.26 us | gear, reltol=3e-4, abstol=1e-12, chgtol=1e-16, step at most 100 ps | 28,485 | 295 s |
| first 1.26 us only, plain ngspice | 1.26 us | gear, reltol=1e-3, abstol=1e-12, chgtol=1e-16, step at most 100 ps | 21,377 | 221 s |

In the three short runs the net charge of the -5 ns and -4 ns cycles was -510.224 and -408.198 fC with the tightest settings, 0.089 and 0.071 fC away with reltol=3e-4, and 0.314 and 0.392 fC away with reltol=1e-3. The bench uses reltol=3e-4, which resolves about 0.1 fC a cycle. Without the 100 ps step limit the step control took more points, not fewer.

In the whole `signoff run signoff/brimatch.toml`, with the other benches sharing the 8 cores, the pump bench took 579 s at tt, 631 s at slow_cold and 555 s at fast_hot.
