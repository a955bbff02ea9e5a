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
            OUT --------------->[ idle_buffer ]--IDLE--------------------------^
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
| P | `make signoff`, then `make export` (signoff run on each configuration in signoff/, 22 minutes on 8 cores) | 25defd7 | every row at the three sign-off corners, the electrical table, the headroom at the corners, and the curves of mismatch, loop, buffer, start-up and measured charge |
| M | `signoff sim signoff/brimatch.toml spread --corner tt --samples 300` (as `make montecarlo`) | 4507bd5 | the Monte Carlo histogram |
| R | `make linearity` and `make folding` | ec07cff | the model's charge parameters at 0.5, 1.5 and 2.5 V and its noise contributions, doc/linearity.md and doc/folding.md |
| S | `signoff sim signoff/brimatch.toml model --corner tt,slow_cold,fast_hot -j 3` | a6abd1b | the model's change of mismatch for the OTA offset over the circuit's, point by point |
| X | `signoff sim signoff/crossings/brimatch_crossings.toml headroom --corner CROSSING` for the five crossings of doc/crossings.md | e97beb8 | the headroom at the crossings |

The cells of commits 4507bd5 to a6abd1b are the same. Commit e97beb8 netlisted them from the device lists that the hand-drawn schematics replaced, with the same devices, sizes and nets (design review R24).

## Electrical characteristics

plots/electrical.py tabulates the rows from run P's values. Min and max are taken over the three sign-off corners and over every condition of a row (the output voltages of the loop and buffer benches, both range ends of the acquisition bench, and so on). Typ is the tt value, or the range of the tt values where a row has several conditions. Rows with a limit at tt alone are judged there.

| Parameter | Limit | Min | Typ | Max | Unit | Source, run P |
|---|---|---|---|---|---|---|
| largest \|Iup - Idn\| / I over 0.5 to 2.5 V output, both currents on, extracted core | at most 3 | 0.006705 | 0.009338 | 0.02349 | % | E |
| \|Iup - Idn\| / I at 1.5 V output, extracted core | at most 1.5 | 0.004446 | 0.006083 | 0.007615 | % | E |
| sigma of the signed mismatch at each output voltage, fixed-seed Monte Carlo, 30 samples | at most 1.5 at tt | 0.6135 | 0.6135 to 0.6171 | 0.6171 | % | E |
| stretch goal for the mismatch over 0.5 to 2.5 V output | at most 1 | 0.006705 | 0.009338 | 0.02349 | % | E |
| largest deviation of charge per cycle from its best straight line over -5 to +5 ns at 1.5 V, whole circuit | at most 0.5 | 0.09615 | 0.1023 | 0.1189 | % of full scale | E |
| charge-versus-phase linearity at the typical corner | at most 0.3 at tt | 0.1023 | 0.1023 | 0.1023 | % of full scale | E |
| charge delivered in one cycle at +5 ns phase error, whole circuit with its phase detector and loop filter | 475 to 525 at tt | 495.7 | 495.7 | 495.7 | fC | E |
| the main function on transistors at every corner | 450 to 550 | 493.8 | 495.7 | 496.7 | fC | E |
| output current noise at 1 MHz, both currents on, 1.5 V output, an estimate from .noise | at most 12 | 6.865 | 7.388 | 7.884 | pA/rtHz | E |
| phase margin of the current-matching loop | at least 55 | 85.18 | 93.22 to 96.75 | 107.5 | deg | E |
| phase margin of the unity-gain idle buffer with its load | at least 55 | 68.25 | 70.67 to 78.46 | 79.4 | deg | E |
| average power from the analog supply, reference current included, at 40 MHz | at most 2.1 at tt | 1.918 | 1.918 | 1.918 | mW | E |
| time from the supply reaching its corner value until OUT, starting at 0 V in the loop filter with UP held high, passes 0.5 V | at most 10 | 4.697 | 6.925 | 8.877 | us | E |
| largest difference between the model's and the extracted circuit's mismatch over 0.5 to 2.5 V | at most 0.5 | 0.001317 | 0.001317 | 0.002058 | percentage points | model against E |
| least source current with UP alone for OUT from 0 to 0.5 V, the clamp below the range | at least 50 | 93.83 | 95.42 | 96.78 | uA | E |
| REP minus SENSE at the operating point of the loop bench, so the margin describes a loop at its DC state | at most 1 | 1.776e-12 | 2.153e-09 to 2.835e-07 | 2.835e-07 | mV | E |
| IDLE minus the feedback input at the operating point of the buffer bench | at most 1 | 0 | 0 to 2.22e-13 | 4.441e-13 | mV | E |
| V_DS - V_DSAT of the main sink with OUT at 0.5 V, both currents on | at least 0.1 | 0.235 | 0.2749 | 0.2962 | V | E |
| V_DS - V_DSAT of the replica sink with OUT at 0.5 V | at least 0.1 | 0.2384 | 0.2762 | 0.2971 | V | E |
| V_SD - V_SDSAT of the main source with OUT at 2.5 V, both currents on | at least 0.1 | 0.3235 | 0.5966 | 0.8549 | V | E |
| V_SD - V_SDSAT of the replica source with OUT at 2.5 V | at least 0.1 | 0.3208 | 0.5945 | 0.852 | V | E |
| drop across the main sink's steering switch at 100 uA with OUT at 0.5 V | at most 30 | 14.11 | 15.9 | 19.16 | mV | E |
| drop across the main source's steering switch at 100 uA with OUT at 2.5 V | at most 30 | 20.27 | 20.68 | 22.83 | mV | E |
| gm/ID of a main sink unit with OUT at 0.5 V | at least 8 at tt | 8.194 | 8.194 | 8.194 | 1/V | E |
| gm/ID of a main source unit with OUT at 2.5 V | at least 8 at tt | 8.18 | 8.18 | 8.18 | 1/V | E |
| least time for which both PMOS steering switches carry more than 1% of I, on every edge of UP (make before break in current) | at least 0 | -130.6 | -122.3 to 86.61 | 115 | ps | E, not met |
| least time for which both NMOS steering switches carry more than 1% of I, on every edge of DN | at least 0 | -161.4 | -145.7 to 80.96 | 106.5 | ps | E, not met |
| largest source current with UP alone for OUT from 0 to 0.5 V, with the OTA offset at 0 and +-10 mV | at most 200 | 97.92 | 98.45 | 99.06 | uA | E |
| largest source current with UP alone for OUT from 2.5 V to VDD, with the OTA offset at 0 and +-10 mV | at most 200 | 103 | 103.9 | 104.3 | uA | E |
| largest source current with UP alone in the 8 us after OUT drops from VDD - 30 mV to 0.5 V, the sensed OUT lagging | at most 200 | 109.6 | 113.1 | 116.9 | uA | E |
| charge drawn from OUT in the first cycle with DIV 2 ns ahead, after OUT has sat at 0.1 V (top = 0) or VDD - 30 mV (top = 1) | at least 0 | 66.47 | 97.07 to 331.1 | 363.8 | fC | E |
| least charge drawn from OUT in the first four cycles with DIV 2 ns ahead, after OUT has sat at either rail | at least 0 | 65.39 | 95.9 to 331.1 | 363.8 | fC | E |
| time constant of the OTA's sense low-pass, from its -3 dB corner in place | at least 2 | 2.65 | 4.921 | 7.85 | us | E |
| -3 dB corner of the VBN filter in place, from the reference diode to the sink gates | at most 100 | 22.32 | 35.19 | 64.39 | kHz | E |
| range of the cycle averages of VBN across the pump bench's measured cycles | at most 40 | 67.55 | 94.82 | 150.2 | uV | E, not met |
| the +5 ns charge after a +5 ns cycle against after a -5 ns cycle, the charge history that IDLE and the core's nodes leave | at most 2.5 | 0.6955 | 1.295 | 1.501 | fC | E |
| mean of OUT over the pump bench's measured windows | 1.49 to 1.51 | 1.501 | 1.501 | 1.501 | V | E |
| largest \|IDLE - OUT\| through ten 20 ns UP cycles, ten 20 ns DN cycles and the return to zero phase error near each end of the range, whole circuit | at most 50 | 103.7 | 103.7 to 125.3 | 152.6 | mV | E, not met |
| charge of the first zero-error cycle after the runs of long pulses, less the steady zero-error charge | at most 2.5 | 0.1736 | 0.3388 to 0.8793 | 1.817 | fC | E |
| change of mismatch that the model predicts for SENSE 10 mV above REP, over the circuit's change, mean over 0.5 to 2.5 V | 0.8 to 1.2 | 1.001 | 1.002 | 1.003 |  | model against E |
| least ratio, point by point over 0.5 to 2.5 V, of the model's change of mismatch for SENSE 10 mV above REP to the circuit's | at least 0.8 | 0.9944 | 0.9967 | 0.9987 |  | model against E, run S |
| largest ratio, point by point over 0.5 to 2.5 V, of the model's change of mismatch for SENSE 10 mV above REP to the circuit's | at most 1.2 | 1.005 | 1.009 | 1.009 |  | model against E, run S |
| the model's largest \|Iup - Idn\| / I over 0.5 to 2.5 V, from the devices of the extracted cells and the circuit's node voltages | at most 3 | 0.005775 | 0.00815 | 0.02177 | % | model |
| C_N against C_P, the capacitance that UP or DN alone adds at OUT over the idle state, extracted core | at most 3 | 2.955 | 3.256 | 3.324 | fF | pump_core E, not met |
| time constant of the low-pass from OUT to the inverting input, 10 mV steps at 0.5, 1.5 and 2.5 V, extracted block | at least 2 | 2.636 | 4.986 | 7.936 | us | match_ota E |

The 300-sample Monte Carlo of run M gives a sigma of 0.531 to 0.537% at the five output voltages, against the 0.614 to 0.617% of the 30 samples that CI runs, with a mean of -0.050 to -0.054% and single samples from -2.056% to +1.581%. Power is a row at tt alone, and run P printed 1.71 mW at slow_cold and 2.15 mW at fast_hot for reference.

## Headroom

The current cells are single long-channel devices without cascodes, so their headroom is the whole of what the output range leaves them. The table gives V_DS - V_DSAT of the sinks and V_SD - V_SDSAT of the sources, each a bench copy of one unit at the circuit's node voltages (benches/headroom.sp), at both ends of the output range. The rows hold the main and replica cells at their tight end to at least 0.1 V.

| Corner | Run | main sink at 0.5 V | replica sink at 0.5 V | main sink at 2.5 V | replica sink at 2.5 V | main source at 2.5 V | replica source at 2.5 V | main source at 0.5 V | replica source at 0.5 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | P | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.594 | 1.637 | 1.637 |
| slow_cold | P | 0.296 | 0.297 | 1.569 | 1.569 | 0.324 | 0.321 | 1.346 | 1.346 |
| fast_hot | P | 0.235 | 0.238 | 2.093 | 2.095 | 0.855 | 0.852 | 1.939 | 1.939 |
| ss_3v0_125c | X | 0.222 | 0.224 | 1.493 | 1.493 | 0.248 | 0.247 | 1.336 | 1.336 |
| ff_3v0_125c | X | 0.231 | 0.234 | 1.637 | 1.637 | 0.258 | 0.258 | 1.468 | 1.468 |
| ff_3v6_m40c | X | 0.305 | 0.306 | 2.193 | 2.194 | 0.929 | 0.926 | 1.953 | 1.953 |
| tt_wcs | X | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.595 | 1.637 | 1.637 |
| tt_bcs | X | 0.275 | 0.276 | 1.867 | 1.867 | 0.597 | 0.594 | 1.637 | 1.637 |

All figures are in volts, from E. The least headroom is 0.222 V, the main sink at 0.5 V at ss, 3.0 V and 125 C, where V_DSAT has grown with temperature. The source is tightest at 2.5 V and 3.0 V (0.247 V hot, 0.321 V cold), as the supply leaves it 0.5 V of V_SD. At fast_hot and at 3.6 V the higher supply gives the source three times as much. The steering switches' drop, counted in these figures, is at most 19.2 mV (sink) and 22.8 mV (source) at the sign-off corners, and 26.8 mV at ss_3v0_125c, against 30 mV.

## Curves

Each picture is drawn by a committed script from the run named in its footer: `make figures` (plots/mismatch.py, loops.py, startup.py, noise.py, charge.py) and `make montecarlo-figure` (plots/montecarlo.py).

Signed mismatch against output voltage, E against the model, run P. The model follows the circuit within 0.0021 percentage points at every corner, and both put the worst point at the same voltage.

![Signed mismatch against OUT](figures/mismatch.png)

Charge against phase error at 1.5 V from the pump bench (points, run P) and the model (lines, run R), with each curve's distance from its own best line. The model's curve is straight to 0.07% but bends the other way from the circuit's, as the section on the model below explains.

![Charge and INL against phase](figures/charge.png)

Output noise contributions at 1 MHz and 1.5 V from the model, run R, with the circuit's .noise total beside each corner. The four current cells give nearly all of it, and the matching loop's gain of about 4 at 1 MHz cancels most of VBN's noise.

![Noise contributions](figures/noise.png)

Loop gain and phase of the matching loop and of the idle buffer at 0.5, 1.5 and 2.5 V, E, run P.

![Loop and buffer gain and phase](figures/loops.png)

Start-up from the supply ramp with the loop filter at 0 V and UP held high, E, run P.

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

pump_core (10,667 um2) and match_ota (40,891 um2) are drawn by one Magic script each (layout/), and pass DRC and LVS in run P. The pictures come from `make layout-png`, and doc/pump_core_layout.md and doc/match_ota_layout.md describe the floor plans.

![pump_core layout](pump_core_layout.png)

![match_ota layout](match_ota_layout.png)

## Model

The Python model (doc/model.md) writes the mismatch, the charge of each cycle and the output noise as device-level equations fed by each corner's operating points. `make export` writes, for each corner, the model's signed mismatch and output noise against output voltage and its charge parameters, and `model.export.mismatch_at(output_voltage, corner)` returns the mismatch for a synthesizer model (README, section Model).

| Figure, run P | tt | slow_cold | fast_hot |
|---|---|---|---|
| largest difference from the circuit's mismatch over 0.5 to 2.5 V (percentage points) | 0.0013 | 0.0021 | 0.0017 |
| model's worst mismatch over the range (%) | 0.0082 | 0.0058 | 0.0218 |
| model's change of mismatch over the circuit's for SENSE 10 mV above REP | 1.002 | 1.003 | 1.001 |
| the same, least and largest point by point over the range, run S | 0.997, 1.009 | 0.994, 1.009 | 0.999, 1.005 |
| time of the circuit's sweep over that of the model's evaluation of the same points | 63,800 | 62,500 | 44,200 |

The model's charge curve does not follow the circuit as closely. At tt and 1.5 V it is within 0.38% of the pump bench's full scale at -5 ns and 0.11% at +1 ns, but 0.83% high at +5 ns, and its history term has the opposite sign (-3.0 fC against +1.3 fC). doc/model.md records three attempts to close the gap, and doc/linearity.md the comparison, run R. The long records that use this curve, doc/linearity.md (charge over +-5 ns in 0.05 ns steps at 0.5, 1.5 and 2.5 V) and doc/folding.md (the in-band noise that a third-order MASH at 40 MHz folds through it), therefore describe the model's curve and not the circuit's. By the model, the INL is 0.070 to 0.109% of full scale over the three output voltages and corners, and the folded in-band noise is 0.32 to 1.03 pA/rtHz against 0.04 pA/rtHz for an ideal pump.

## Not met

These rows and items are open in signoff/pending, with their reasons.

- The runs of this datasheet used the first cut's switch drivers, which break before they make in current, by up to 131 ps (PMOS pair) and 161 ps (NMOS pair). The present drivers, whose gate levels follow P and N, make before they break at every OUT and corner in their own runs (Switch drivers, Results). Those rows are no longer pending, and the runs of this datasheet have not been repeated with the new drivers.
- VBN's cycle averages drift by 67.6 to 150.2 uV across the pump bench's window, against 40 uV.
- IDLE - OUT reaches 103.7 to 152.6 mV through runs of 20 ns pulses, against 50 mV. The idle buffer's output current is bounded by its tails.
- C_N and C_P of pump_core differ by 3.26 fF at tt and 3.32 fF at fast_hot, against 3 fF.
- IDLE sits about 9.5 mV from OUT with no pulse, and the programmable current range is not built.
- The model's charge curve misses the pump bench at +5 ns and in the history term's sign, as above.
