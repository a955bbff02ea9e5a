# brimatch datasheet

brimatch is a current-matched charge pump for the fractional-N synthesizer of a sub-GHz transceiver, in IHP SG13G2 with sg13_hv devices on a 3.3 V supply. A 100 uA NMOS sink and a 100 uA PMOS source are steered between the loop-filter output OUT and an idle node IDLE. A replica branch and a matching OTA set the source's gate so that the source current equals the sink current at the output voltage, and a unity-gain buffer holds IDLE at OUT. Its main figure is the linearity of the delivered charge against phase error, and a Python model gives its mismatch against output voltage to synthesizer tools.

```
 IREF 100u -->[bias_mirrors]--VBN (RC filtered)---------------------------+
                 |   |                                                     |
                 |   +--STB, STB_B (power-on bypass)--+                    |
                 +--PBIAS, IREF (tails)--+            |                    v
                                         |            |              +-----------+
 UP, DN -->[switch_drivers]--SU_B, SI_B, SD, SI--------------------->| pump_core |--OUT--> loop filter
                                         |            |              |  (drawn)  |
                                         |            v              |           |
            OUT --sense RC-->[ match_ota (drawn) ]<--SENSE, CC = REP-| REP       |
                                         |            |--PGATE------>| PGATE     |
                                         |                           |      IDLE |
                                         v                           +-----------+
            OUT --------------->[             ]
            UP, DN ------------>[ idle_buffer ]--IDLE--------------------------^
                                  ^          |
                                  +---FB-----+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| IREF | input | 100 uA reference current into the IP, from a source tied to VDD |
| UP | input | pump-up request from the phase detector, active high, VDD-level CMOS |
| DN | input | pump-down request, active high, VDD-level CMOS |
| OUT | output | pump output into the loop filter, 0.5 to 2.5 V in regulation, 0 V to VDD without damage |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 125 | C |
| reference current IREF | | 100 | | uA |
| reference frequency of the phase detector | | 40 | | MHz |
| phase error for full scale | -5 | | +5 | ns |
| OUT in regulation | 0.5 | | 2.5 | V |

The figures below were taken with UP and DN from a bench phase detector of sg13_hv devices (reset delay near 1 ns) and a second-order loop filter of 470 pF in series with 10 kOhm, with 47 pF across. The sign-off corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives and HBT wcs) and fast_hot (ff, 3.6 V, 125 C, bcs).

## Runs

Every figure below names one of these runs. E marks the whole circuit with pump_core and match_ota extracted from their layouts and idle_buffer, bias_mirrors and switch_drivers from their schematics. The model's figures say so.

| Run | Command | Commit | What it gives |
|---|---|---|---|
| F | `make signoff` (signoff run on each configuration in signoff/, 46 minutes on 8 cores shared with other runs) | 66d07b2 | the rows of the benches that runs T and B did not repeat, at the three sign-off corners except the model's, the headroom at the corners, and the curves of loop, buffer, start-up and measured charge |
| G | `signoff sim signoff/brimatch.toml model --corner tt,slow_cold,fast_hot -j 2`, then `make export MODEL_RUNS=...` on its folders | 08ad3fb | the model's rows, its mismatch and noise curves and the charge parameters of the model's curve |
| L | `signoff sim signoff/brimatch.toml leakage --corner tt,slow_cold,fast_hot -j 2` | 08ad3fb | OUT's leakage with both currents off |
| C | `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner CROSSINGS -j 4` for the drivers, buffer, clamp and loop benches (doc/crossings.md) | 08ad3fb | the loop at the crossings |
| M | `signoff sim signoff/brimatch.toml spread --corner tt --samples 300 -j 8` (as `make montecarlo`) | 2e41526 | the Monte Carlo histogram |
| R | `make linearity` and `make folding` | ec07cff | the model's charge over +-5 ns at 0.5, 1.5 and 2.5 V and doc/linearity.md and doc/folding.md, first cut |
| X | `signoff sim signoff/crossings/brimatch_crossings.toml headroom --corner CROSSING` for the five crossings of doc/crossings.md | e97beb8 | the headroom at the crossings |
| T | `signoff sim signoff/brimatch.toml BENCH --corner CORNER -j 1` for the pump, charge, acquisition, clamp, startup, recovery and drivers benches at the three corners, and the model bench at tt | 72571cd | the rows of those benches with the present idle buffer |
| B | `signoff sim signoff/brimatch.toml buffer --corner CORNER -j 1` at the three corners | 241b71d | the buffer's rows and its margin in each request state |
| K | `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner CROSSING -j 1` for the buffer bench at fourteen crossings and the clamp and drivers benches at five | 241b71d | the buffer, clamp and drivers at the crossings |

Commit 08ad3fb differs from 66d07b2 in the model bench's deck for the capacitance at OUT, which in run F found no operating point at 2.5 V and slow_cold, and in documents. pump_core, match_ota and bias_mirrors have not changed since run X, so the headroom at the crossings stands. Commit 2e41526 holds the cells of 66d07b2. Run R used the first cut's idle buffer and drivers, and the model's records have not been repeated. Commits 72571cd and 241b71d add the idle buffer's rectifier share of the feed-forward, and runs T, B and K repeat every bench whose figures it can move. The runs before them hold the buffer without it. The model bench at tt in run T reads the same figures as run G to the printed digits.

## Electrical characteristics

plots/electrical.py tabulates the rows from run F's values, with the model's rows from run G and the rows of the benches that runs T and B repeated on the present cells from theirs. Min and max are taken over the three sign-off corners and over every condition of a row (the output voltages of the loop, buffer and charge benches, both range ends of the acquisition bench, and so on). Typ is the tt value, or the range of the tt values where a row has several conditions. Rows with a limit at tt alone are judged there.

| Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| largest \|Iup - Idn\| / I over 0.5 to 2.5 V output, both currents on, extracted core | at most 3 | 0.006686 | 0.009097 | 0.02194 | % | E, run F, met |
| \|Iup - Idn\| / I at 1.5 V output, extracted core | at most 1.5 | 0.00443 | 0.005898 | 0.006578 | % | E, run F, met |
| sigma of the signed mismatch at each output voltage, fixed-seed Monte Carlo | at most 1.5 at tt | 0.4941 | 0.4941 to 0.5031 | 0.5031 | % | E, run F, met |
| stretch goal for the mismatch over 0.5 to 2.5 V output | at most 1 | 0.006686 | 0.009097 | 0.02194 | % | E, run F, met |
| largest deviation of charge per cycle from its best straight line over -5 to +5 ns at 1.5 V, whole circuit | at most 0.5 | 0.07883 | 0.1249 | 0.1691 | % of full scale | E, run T, met |
| charge-versus-phase linearity at the typical corner | at most 0.3 at tt | 0.1249 | 0.1249 | 0.1249 | % of full scale | E, run T, met |
| charge delivered in one cycle at +5 ns phase error, whole circuit with its phase detector and loop filter | 475 to 525 at tt | 499.3 | 499.3 | 499.3 | fC | E, run T, met |
| the main function on transistors at every corner | 450 to 550 | 497.4 | 499.3 | 500.5 | fC | E, run T, met |
| output current noise at 1 MHz, both currents on, 1.5 V output, an estimate from .noise | at most 12 | 6.865 | 7.387 | 7.883 | pA/rtHz | E, run F, met |
| phase margin of the current-matching loop | at least 55 | 85.18 | 93.22 to 96.75 | 107.5 | deg | E, run F, met |
| phase margin of the unity-gain idle buffer with its load | at least 55 | 73.29 | 76.96 to 81.78 | 82.43 | deg | E, run B, met |
| average power from the analog supply, reference current included, at 40 MHz | at most 2.1 at tt | 2.045 | 2.045 | 2.045 | mW | E, run T, met |
| time from the supply reaching its corner value until OUT, starting at 0 V in the loop filter with UP held high, passes 0.5 V | at most 10 | 4.669 | 6.879 | 8.822 | us | E, run T, met |
| largest difference between the model's and the extracted circuit's mismatch over 0.5 to 2.5 V | at most 0.5 | 0.001065 | 0.001065 | 0.002625 | percentage points | model against E, run G, met |
| least source current with UP alone for OUT from 0 to 0.5 V, the clamp below the range | at least 50 | 94.09 | 95.62 | 96.94 | uA | E, run T, met |
| PGATE of the broken loop against a closed copy held as in the mismatch bench, so the margin describes the loop at its DC state | at most 1 | 5.349e-07 | 6.085e-07 to 2.947e-06 | 3.527e-06 | mV | E, run F, met |
| \|IDLE of the broken copy - IDLE of the closed copy\| at the operating point of the buffer bench, so the margin describes the closed circuit's state | at most 1 | 2.478e-07 | 2.832e-07 to 1.332e-06 | 1.433e-06 | mV | E, run B, met |
| phase margin of the idle buffer with UP alone (request = 1) and DN alone (request = 2), where the feed-forward drives the output mirrors | at least 55 | 75.11 | 78.41 to 81.78 | 82.43 | deg | E, run B, met |
| \|IDLE - OUT\| at rest, whole circuit with UP and DN high | at most 1.5 | 0.2609 | 0.3142 to 0.7934 | 1.325 | mV | E, run B, met |
| current the idle buffer sources into IDLE held 50 mV below OUT | at least 200 | 217.8 | 251.8 to 281.9 | 281.9 | uA | E, run B, met |
| current the idle buffer sinks from IDLE held 50 mV above OUT | at least 200 | 344.8 | 364.1 to 385 | 386.8 | uA | E, run B, met |
| V_DS - V_DSAT of the main sink with OUT at 0.5 V, both currents on | at least 0.1 | 0.235 | 0.2749 | 0.2962 | V | E, run F, met |
| V_DS - V_DSAT of the replica sink with OUT at 0.5 V | at least 0.1 | 0.2384 | 0.2762 | 0.2971 | V | E, run F, met |
| V_SD - V_SDSAT of the main source with OUT at 2.5 V, both currents on | at least 0.1 | 0.3235 | 0.5966 | 0.8549 | V | E, run F, met |
| V_SD - V_SDSAT of the replica source with OUT at 2.5 V | at least 0.1 | 0.3208 | 0.5945 | 0.852 | V | E, run F, met |
| drop across the main sink's steering switch at 100 uA with OUT at 0.5 V | at most 30 | 14.11 | 15.9 | 19.16 | mV | E, run F, met |
| drop across the main source's steering switch at 100 uA with OUT at 2.5 V | at most 30 | 20.27 | 20.68 | 22.83 | mV | E, run F, met |
| gm/ID of a main sink unit with OUT at 0.5 V | at least 8 at tt | 8.194 | 8.194 | 8.194 | 1/V | E, run F, met |
| gm/ID of a main source unit with OUT at 2.5 V | at least 8 at tt | 8.18 | 8.18 | 8.18 | 1/V | E, run F, met |
| least time for which both PMOS steering switches carry more than 1% of I, on every edge of UP (make before break in current) | at least 0 | 50.51 | 60.43 to 287.6 | 350.8 | ps | E, run T, met |
| least time for which both NMOS steering switches carry more than 1% of I, on every edge of DN | at least 0 | 36.62 | 41.62 to 139.7 | 139.7 | ps | E, run T, met |
| power of switch_drivers with its level circuits at 40 MHz, from a copy on its own supply in the drivers bench | at most 150 at tt | 124.9 | 124.9 to 148.7 | 148.7 | uW | E, run T, met |
| largest source current with UP alone for OUT from 0 to 0.5 V, with the OTA offset at 0 and +-10 mV | at most 200 | 97.92 | 98.45 | 99.06 | uA | E, run T, met |
| largest source current with UP alone for OUT from 2.5 V to VDD, with the OTA offset at 0 and +-10 mV | at most 200 | 103 | 103.9 | 104.3 | uA | E, run T, met |
| largest source current with UP alone in the 8 us after OUT drops from VDD - 30 mV to 0.5 V, the sensed OUT lagging | at most 200 | 116.4 | 136.4 | 136.4 | uA | E, run T, met |
| charge drawn from OUT in the first cycle with DIV 2 ns ahead, after OUT has sat at 0.1 V (top = 0) or VDD - 30 mV (top = 1) | at least 0 | 55.25 | 95.64 to 755.5 | 905.4 | fC | E, run T, met |
| least charge drawn from OUT in the first four cycles with DIV 2 ns ahead, after OUT has sat at either rail | at least 0 | 50.87 | 94.03 to 755.5 | 905.4 | fC | E, run T, met |
| time constant of the OTA's sense low-pass, from its -3 dB corner in place | at least 2 | 2.65 | 4.921 | 7.85 | us | E, run F, met |
| -3 dB corner of the VBN filter in place, from the reference diode to the sink gates | at most 100 | 22.32 | 35.19 | 64.39 | kHz | E, run F, met |
| range of the cycle averages of VBN across the pump bench's measured cycles | at most 40 | 62.6 | 92.42 | 146.2 | uV | E, run T, pending |
| the +5 ns charge after a +5 ns cycle against after a -5 ns cycle, the charge history that IDLE and the core's nodes leave | at most 2.5 | 0.4724 | 0.7484 | 0.7484 | fC | E, run T, met |
| \|slope of the positive half less that of the negative half\| over their mean at 1.5 V, each a least-squares line through its half of the sweep, zero phase in both | at most 1 | 0.2077 | 0.3188 | 0.4849 | % | E, run T, met |
| \|charge of a zero-error cycle\| at 1.5 V, mean of the zero-error cycles before the first phase error | at most 2.5 | 0.9839 | 2.777 | 3.337 | fC | E, run T, pending |
| charge delivered in one cycle at +5 ns phase error near each end of the output range, whole circuit | 450 to 550 | 484.3 | 486.7 to 510.6 | 510.8 | fC | E, run T, met |
| slope kink between the positive and negative halves of the charge curve near each end of the output range, taken as at 1.5 V | at most 1 | 0.09148 | 0.09148 to 0.4724 | 0.5945 | % | E, run T, met |
| the +5 ns charge after a +5 ns cycle against after a -5 ns cycle near each end of the output range | at most 2.5 | 0.008062 | 0.1343 to 0.5148 | 0.8044 | fC | E, run T, met |
| \|charge of a zero-error cycle\| near each end of the output range | at most 2.5 | 2.514 | 3.769 to 5.516 | 6.313 | fC | E, run T, pending |
| mean of OUT over the pump bench's measured windows | 1.49 to 1.51 | 1.499 | 1.499 | 1.5 | V | E, run T, met |
| largest \|IDLE - OUT\| through ten 20 ns UP cycles, ten 20 ns DN cycles and the return to zero phase error near each end of the range, whole circuit | at most 50 | 21.13 | 24.99 to 27.8 | 33.47 | mV | E, run T, met |
| charge of the first zero-error cycle after the runs of long pulses, less the steady zero-error charge | at most 2.5 | 0.2594 | 0.2594 to 0.6198 | 0.9552 | fC | E, run T, met |
| change of mismatch that the model predicts for SENSE 10 mV above REP, over the circuit's change, mean over 0.5 to 2.5 V | 0.8 to 1.2 | 1.001 | 1.002 | 1.003 |  | model against E, run G, met |
| least ratio, point by point over 0.5 to 2.5 V, of the model's change of mismatch for SENSE 10 mV above REP to the circuit's | at least 0.8 | 0.9938 | 0.9967 | 0.9987 |  | model against E, run G, met |
| largest ratio, point by point over 0.5 to 2.5 V, of the model's change of mismatch for SENSE 10 mV above REP to the circuit's | at most 1.2 | 1.005 | 1.009 | 1.009 |  | model against E, run G, met |
| the model's largest \|Iup - Idn\| / I over 0.5 to 2.5 V, from the devices of the extracted cells and the circuit's node voltages | at most 3 | 0.005775 | 0.00815 | 0.02177 | % | model, run G, met |
| C_N against C_P, the capacitance that UP or DN alone adds at OUT over the idle state, extracted core | at most 3 | 2.955 | 3.256 | 3.324 | fF | pump_core E, run F, pending |
| time constant of the low-pass from OUT to the inverting input, 10 mV steps at 0.5, 1.5 and 2.5 V, extracted block | at least 2 | 2.636 | 4.986 | 7.936 | us | match_ota E, run F, met |

The 30-sample Monte Carlo of run F gives a sigma of 0.494 to 0.503% at the five output voltages, and the 300 samples of run M give 0.525 to 0.535%, with single samples from -1.640% to +1.499%. Power is a row at tt alone, and the pump bench of run T printed 1.82 mW at slow_cold and 2.29 mW at fast_hot for reference.

## Idle buffer in each request state

The idle buffer works with UP and DN both low between pulses, both high in each reset overlap, and with one request alone for the length of every phase error. The buffer bench runs its loop gain in all four states at OUT = 0.5, 1.0, 1.5, 2.0 and 2.5 V (E, run B). The table gives the least margin over the five voltages.

| Request state | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| UP and DN both high | 76.96 | 77.72 | 73.29 | deg |
| both low | 77.35 | 77.93 | 73.85 | deg |
| UP alone | 79.23 | 79.74 | 77.07 | deg |
| DN alone | 78.41 | 79.03 | 75.11 | deg |

The limit is 55 degrees in every state. The crossover lies between 11.9 and 17.9 MHz, and with a lone request IDLE sits within 4.6 mV of OUT. The crossings of supply and temperature are in the crossings note.

## Headroom

The current cells are single long-channel devices without cascodes, so their headroom is the whole of what the output range leaves them. The table gives V_DS - V_DSAT of the sinks and V_SD - V_SDSAT of the sources, each a bench copy of one unit at the circuit's node voltages (benches/headroom.sp), at both ends of the output range. The rows hold the main and replica cells at their tight end to at least 0.1 V.

| Corner | Run | main sink at 0.5 V | replica sink at 0.5 V | main sink at 2.5 V | replica sink at 2.5 V | main source at 2.5 V | replica source at 2.5 V | main source at 0.5 V | replica source at 0.5 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | F | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.594 | 1.637 | 1.637 |
| slow_cold | F | 0.296 | 0.297 | 1.569 | 1.569 | 0.324 | 0.321 | 1.346 | 1.346 |
| fast_hot | F | 0.235 | 0.238 | 2.093 | 2.095 | 0.855 | 0.852 | 1.939 | 1.939 |
| ss_3v0_125c | X | 0.222 | 0.224 | 1.493 | 1.493 | 0.248 | 0.247 | 1.336 | 1.336 |
| ff_3v0_125c | X | 0.231 | 0.234 | 1.637 | 1.637 | 0.258 | 0.258 | 1.468 | 1.468 |
| ff_3v6_m40c | X | 0.305 | 0.306 | 2.193 | 2.194 | 0.929 | 0.926 | 1.953 | 1.953 |
| tt_wcs | X | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.595 | 1.637 | 1.637 |
| tt_bcs | X | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.594 | 1.637 | 1.637 |

All figures are in volts, from E. The least headroom is 0.222 V, the main sink at 0.5 V at ss, 3.0 V and 125 C, where V_DSAT has grown with temperature. The source is tightest at 2.5 V and 3.0 V (0.247 V hot, 0.321 V cold), as the supply leaves it 0.5 V of V_SD. At fast_hot and at 3.6 V the higher supply gives the source three times as much. The steering switches' drop, counted in these figures, is at most 19.2 mV (sink) and 22.8 mV (source) at the sign-off corners, and 26.8 mV at ss_3v0_125c, against 30 mV.

## Leakage and reference spur

With UP and DN low, OUT leaks 0.19 to 0.30 nA at tt and 1.26 to 3.87 nA at fast_hot over 0.5 to 2.5 V (run L). At slow_cold the leakage bench found no operating point. The charge that the loop must balance each cycle, the leakage over a 25 ns period plus the zero-error charge at full size, gives a bound on the reference spur with the bench's loop filter, computed by benches/spur.py from runs L and F:

| Corner | OUT (V) | leakage (nA) | zero-error charge (fC) | spur at 1 MHz/V (dBc) |
|---|---|---|---|---|
| tt | 0.5 | 0.278 | -3.83 | -129.8 |
| tt | 1.5 | 0.188 | -2.81 | -132.4 |
| tt | 2.5 | 0.302 | -5.53 | -126.6 |
| fast_hot | 0.5 | 3.870 | -4.49 | -128.2 |
| fast_hot | 1.5 | 1.257 | -3.40 | -130.7 |
| fast_hot | 2.5 | 1.326 | -6.36 | -125.3 |

The spur rises by 20 dB for every factor of 10 in the VCO's gain. The zero-error charge sets it everywhere, and the charge bench note (Leakage and reference spur) gives the derivation.

## Curves

Each picture is drawn by a committed script from the run named in its footer: `make figures` (plots/mismatch.py, loops.py, startup.py, noise.py, charge.py) and `make montecarlo-figure` (plots/montecarlo.py).

Signed mismatch against output voltage, E against the model, run G. The model follows the circuit within 0.0026 percentage points at every corner, and both put the worst point at the same voltage.

![Signed mismatch against OUT](figures/mismatch.png)

Charge against phase error at 1.5 V from the pump bench (points, run F) and the model (lines, run G), with each curve's distance from its own best line. The model's curve bends the other way from the circuit's, as the section on the model below explains.

![Charge and INL against phase](figures/charge.png)

Output noise contributions at 1 MHz and 1.5 V from the model, run G, with the circuit's .noise total beside each corner. The four current cells give nearly all of it, and the matching loop's gain of about 4 at 1 MHz cancels most of VBN's noise.

![Noise contributions](figures/noise.png)

Loop gain and phase of the matching loop and of the idle buffer with UP and DN high at 0.5, 1.5 and 2.5 V, E, run F. In that state run B gives the margins of run F within 0.02 degrees.

![Loop and buffer gain and phase](figures/loops.png)

Start-up from the supply ramp with the loop filter at 0 V and UP held high, E, run F.

![Start-up](figures/startup.png)

Signed mismatch of 300 fixed-seed samples at tt, E, run M.

![Monte Carlo histogram](figures/montecarlo.png)

## Schematics

The five leaf cells are hand-drawn xschem schematics (xschem/), netlisted by `make netlists`. The pictures come from `make schematic-png` (xschem/plot_schematics.py).

![pump_core](schematics/pump_core.png)

![match_ota](schematics/match_ota.png)

![idle_buffer](schematics/idle_buffer.png)

![bias_mirrors](schematics/bias_mirrors.png)

![switch_drivers](schematics/switch_drivers.png)

## Layout

pump_core (10,667 um2) and match_ota (40,891 um2) are drawn by one Magic script each (layout/), and pass DRC and LVS in run F. The pictures come from `make layout-png`, and doc/pump_core_layout.md and doc/match_ota_layout.md describe the floor plans.

![pump_core layout](pump_core_layout.png)

![match_ota layout](match_ota_layout.png)

## Model

The Python model (doc/model.md) writes the mismatch, the charge of each cycle and the output noise as device-level equations fed by each corner's operating points. `make export` writes, for each corner, the model's signed mismatch and output noise against output voltage and its charge parameters, and `model.export.mismatch_at(output_voltage, corner)` returns the mismatch for a synthesizer model (README, section Model).

| Figure, run G | tt | slow_cold | fast_hot |
|---|---|---|---|
| largest difference from the circuit's mismatch over 0.5 to 2.5 V (percentage points) | 0.0011 | 0.0020 | 0.0026 |
| model's worst mismatch over the range (%) | 0.0082 | 0.0058 | 0.0218 |
| model's change of mismatch over the circuit's for SENSE 10 mV above REP | 1.002 | 1.003 | 1.001 |
| the same, least and largest point by point over the range | 0.997, 1.009 | 0.994, 1.009 | 0.999, 1.005 |

The model's charge curve does not follow the circuit as closely. At tt and 1.5 V it is within 0.38% of the pump bench's full scale at -5 ns and 0.11% at +1 ns, but 0.83% high at +5 ns, and its history term has the opposite sign (-3.0 fC against +1.3 fC). doc/model.md records three attempts to close the gap, and doc/linearity.md the comparison, run R. The long records that use this curve, doc/linearity.md (charge over +-5 ns in 0.05 ns steps at 0.5, 1.5 and 2.5 V) and doc/folding.md (the in-band noise that a third-order MASH at 40 MHz folds through it), therefore describe the model's curve and not the circuit's. By the model, the INL is 0.070 to 0.109% of full scale over the three output voltages and corners, and the folded in-band noise is 0.32 to 1.03 pA/rtHz against 0.04 pA/rtHz for an ideal pump.

## Not met

These rows and items are open in signoff/pending, with their reasons.

- The zero-error charge is -1.02 to -6.36 fC over the range and corners, against a magnitude of 2.5 fC, met only at slow_cold and 1.5 V. DN's current window is 39 to 67 ps longer than UP's. In lock the loop cancels it with a static phase offset of 10 to 64 ps.
- IDLE - OUT reaches 66.9 to 106.9 mV through runs of 20 ns pulses, against 50 mV. The settling after those runs and the charge history are met.
- VBN's cycle averages drift by 62.7 to 148.0 uV across the pump bench's window, against 40 uV.
- C_N and C_P of pump_core differ by 3.26 fF at tt and 3.32 fF at fast_hot, against 3 fF.
- The programmable current range is not built.
- The model's charge curve misses the pump bench at +5 ns and in the history term's sign, as above.
