# brimatch

brimatch is a current-matched charge pump for the fractional-N synthesizer of a sub-GHz transceiver, in IHP SG13G2 with sg13_hv devices on a 3.3 V supply (3.0 to 3.6 V, -40 to 125 C). A 100 uA NMOS sink and a 100 uA PMOS source are steered between the loop-filter output OUT and an idle node IDLE. A replica branch and a matching OTA set the source's gate so that the source current equals the sink current at the output voltage, and a unity-gain buffer holds IDLE at OUT. Its main figure is the linearity of delivered charge against phase error.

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

| Net | From | To |
|---|---|---|
| SU_B, SI_B, SD, SI | switch_drivers | gates of the steering switches in pump_core |
| VBN | bias_mirrors, through its RC filter | gates of the sink arrays in pump_core |
| PBIAS, IREF | bias_mirrors | PMOS and NMOS tails of match_ota and idle_buffer |
| STB, STB_B | bias_mirrors, power-on timer | bypass of the sense filter in match_ota |
| REP | replica branch of pump_core | match_ota's sense input INP (SENSE in brimatch_open) and its Miller terminal CC |
| PGATE | match_ota | gates of the source arrays in pump_core |
| IDLE | idle_buffer | idle switches of pump_core, and the buffer's own feedback input FB |
| UP, DN | the IP's pins | switch_drivers, and the feed-forward of idle_buffer, which gives IDLE the current that a lone request takes from it |
| OUT | pump_core | loop filter, match_ota's sense filter, idle_buffer's input |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| IREF | input | 100 uA reference current into the IP, from a source tied to VDD |
| UP | input | pump-up request from the phase detector, active high, VDD-level CMOS |
| DN | input | pump-down request, active high, VDD-level CMOS |
| OUT | output | pump output into the loop filter, 0.5 to 2.5 V in regulation, 0 V to VDD without damage |

## Results

The datasheet (doc/datasheet.md) gives every row with its least, typical and largest value, the headroom of the current cells at every corner and crossing, and the curves. The main figures are below. They come from the whole circuit with pump_core and match_ota extracted from their layouts and the other three cells schematic, in run F, `make signoff` on commit 66d07b2, which ran `signoff run` on each configuration in 46 minutes on 8 cores shared with other runs. The model rows come from run G, `signoff sim signoff/brimatch.toml model --corner tt,slow_cold,fast_hot` on commit 08ad3fb, whose model bench measures OUT's capacitance at 2.5 V correctly (run F found no operating point there at slow_cold). The rows that the idle buffer's rectifier share of the feed-forward moves come from two later runs on the same cells, each marked in the table. Run T is `signoff sim signoff/brimatch.toml BENCH --corner CORNER -j 1` for the pump, charge, acquisition, clamp, start-up, recovery and drivers benches at the three corners on commit 72571cd, and run B the same command for the buffer bench on commit 241b71d. A row marked pending is listed, with its reason, in `signoff/pending`.

| Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| mismatch over 0.5 to 2.5 V (%) | at most 3 | 0.009 | 0.007 | 0.022 | met |
| mismatch at 1.5 V (%) | at most 1.5 | 0.006 | 0.004 | 0.007 | met |
| mismatch sigma, 30 samples, worst of 0.5 to 2.5 V (%) | at most 1.5 at tt | 0.503 | | | met |
| charge linearity at 1.5 V (% of full scale), run T | at most 0.5, 0.3 at tt | 0.125 | 0.079 | 0.169 | met |
| full-scale charge at +5 ns (fC), run T | 450 to 550, 475 to 525 at tt | 499.3 | 500.5 | 497.4 | met |
| full-scale charge at 0.5 and 2.5 V (fC), run T | 450 to 550 | 486.7, 510.6 | 484.3, 506.4 | 489.0, 510.8 | met |
| slope kink at 0.5, 1.5 and 2.5 V (%), run T | at most 1 | 0.47, 0.32, 0.09 | 0.41, 0.21, 0.09 | 0.59, 0.48, 0.21 | met |
| charge history at 0.5, 1.5 and 2.5 V (fC), run T | at most 2.5 | 0.13, 0.75, 0.51 | 0.11, 0.66, 0.80 | 0.43, 0.47, 0.01 | met |
| zero-error charge at 0.5, 1.5 and 2.5 V (fC), run T | magnitude at most 2.5 | -3.77, -2.78, -5.52 | -2.85, -0.98, -2.51 | -4.41, -3.34, -6.31 | pending |
| output noise at 1 MHz, estimate from .noise (pA/rtHz) | at most 12 | 7.39 | 6.87 | 7.88 | met |
| matching loop phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 93.2 | 98.8 | 85.2 | met |
| idle buffer phase margin, worst of 0.5 to 2.5 V and of the request states (deg), run B | at least 55 | 77.0 | 77.7 | 73.3 | met |
| the same with UP and DN both high, both low, UP alone and DN alone (deg), run B | at least 55 | 77.0, 77.3, 79.2, 78.4 | 77.7, 77.9, 79.7, 79.0 | 73.3, 73.9, 77.1, 75.1 | met |
| IDLE - OUT at rest, worst of 0.5, 1.5 and 2.5 V (mV), run B | at most 1.5 | 0.79 | 0.59 | 1.32 | met |
| idle buffer current with IDLE 50 mV off OUT, least of source and sink (uA), run B | at least 200 | 251.8 | 256.7 | 217.8 | met |
| largest IDLE - OUT through 20 ns pulses, at 0.5 and 2.5 V (mV), run T | at most 50 | 25.0, 27.8 | 21.1, 25.2 | 26.3, 33.5 | met |
| first zero-error cycle after those pulses, less the steady one (fC), run T | at most 2.5 | 0.26, 0.62 | 0.31, 0.87 | 0.54, 0.96 | met |
| switch hand-over in current, least of P and N pairs (ps), run T | at least 0 | 41.6 | 36.6 | 64.4 | met |
| switch drivers' power, worst of 0.5 to 2.5 V (uW), run T | at most 150 at tt | 148.7 | | | met |
| power at 40 MHz (mW), run T | at most 2.1 at tt | 2.045 | | | met |
| start-up to 0.5 V on the 470 pF capacitor (us), run T | at most 10 | 6.88 | 8.82 | 4.67 | met |
| VBN drift across the pump bench's window (uV), run T | at most 40 | 92.4 | 62.6 | 146.2 | pending |
| C_N against C_P, pump_core alone (fF) | at most 3 | 3.26 | 2.96 | 3.32 | pending |
| sense time constant, whole circuit in place (us) | at least 2 | 4.92 | 7.85 | 2.65 | met |
| sense time constant, match_ota alone (us) | at least 2 | 4.99 | 7.94 | 2.64 | met |
| model against circuit, largest difference of mismatch (percentage points), run G | at most 0.5 | 0.0011 | 0.0020 | 0.0026 | met |
| model's change of mismatch over the circuit's for SENSE 10 mV above REP, run G | 0.8 to 1.2 | 1.002 | 1.003 | 1.001 | met |
| the same point by point over 0.5 to 2.5 V, least and largest, run G | 0.8 to 1.2 | 0.997, 1.009 | 0.994, 1.009 | 0.999, 1.005 | met |

Power and the mismatch sigma are rows at tt alone. The two sense time constants come from different benches: the filters bench of brimatch reads the low-pass in place with the whole circuit around it, and match_ota's own row reads the block alone from its extracted layout. Run F caught two of the three planted circuit faults and the layout fault. The third, replica_sink_short_model, is judged on a model row that had no value at slow_cold in run F, so it could not be caught there. Commit 08ad3fb repairs that deck, and run G meets the model rows at all three corners. The stretch row (mismatch at most 1% over the range) is met at every corner. The 300-sample Monte Carlo of `make montecarlo` (run M, commit 2e41526) gives a sigma of 0.525 to 0.535% at 0.5 to 2.5 V and single samples from -1.640% to +1.499%, with no sample past 3%.

pump_core passes DRC and LVS (43 devices, 11 ports, 10,667 um2) and match_ota passes both (62 devices, 10 ports, 40,891 um2). Our own rule script measures at most 8.95 um (pump_core) and 6.45 um (match_ota) from any N+ area to a substrate tie, against the 20 um of LU.b, and finds no metal beside a wide line closer than the wide-metal rules allow. The layouts are in doc/pump_core_layout.md and doc/match_ota_layout.md, and the crossing corners in doc/crossings.md.

## Set-up

The machine must already hold ngspice, xschem, Magic, netgen, KLayout, signoff, the IHP SG13G2 kit under PDK_ROOT (/opt/pdk unless set) and python3 3.11 with its venv module, and Xvfb for `make schematic-png`. The first `make` needs access to PyPI. brimatch has no logic, so there is no RTL, Icarus bench or OpenROAD flow to build.

The Makefile makes a Python environment in .venv from requirements.txt (NumPy, pytest, Matplotlib and the klayout module) before anything that runs Python, and makes it anew whenever requirements.txt changes. It puts .venv/bin first on PATH, so the post scripts that signoff starts run there too. `.ci/run` installs make, patch, rsync and, where python3 cannot make a venv, python3-venv from Debian's packages, and stops if a tool or the kit is missing.

## Use

```
make          # netlists and layouts, then every bench of the whole circuit at tt, and the table of its rows
make test     # pytest, our own layout rule script, signoff run on each configuration in signoff/, then the model export
make help     # every target, one line each
```

`make` runs `signoff sim signoff/brimatch.toml BENCH --corner tt -j 1` for every bench of that configuration, JOBS at a time (the core count unless set), and goes on past a bench that fails. On commit f816d21 it took 36 minutes 50 seconds on 8 cores shared with other runs, with the 30-sample spread bench as its longest. It then prints one line for each figure of each row of the locked limits, and of each project row whose bench ran, with a line for each combination of a row's conditions. A line gives the value, the limit and whether the row is met, not met or pending in `signoff/pending`. The benches that failed follow with their logs in build/typical/, and the last line is the time taken. The exit status is non-zero when a bench failed, or when a row has no bench and is not pending. `CORNER=slow_cold` or `CORNER=fast_hot` runs another corner, where a row set for tt alone is printed but not judged, and `BENCHES="mismatch headroom"` runs only those benches.

A corner or bench that the configuration does not hold is refused before any bench starts, with the names that it does hold.

`make test` is the test command, and `.ci/run` calls it after installing what it needs. On a fresh clone of commit a0375f7 with an empty HOME, `.ci/run` passed in 76 minutes 19 seconds on 8 cores with nothing else running, against 36 minutes 46 seconds on commit 2e41526 before the buffer bench ran every request state. It gave SIGNOFF OPEN for brimatch and pump_core and SIGNOFF PASS for match_ota, caught all four planted faults, and gave the figures of runs T and B, and of runs F and G for the benches that those did not repeat, to the printed digits. signoff starts the benches in the order of the rows that read them, so the charge and acquisition benches, which the last rows of signoff/brimatch.toml read, wait for the 45 runs of the buffer bench, and the acquisition bench at slow_cold ends the run. Other targets:

| Target | What it does |
|---|---|
| `make pytest` | runs the tests in tests/ |
| `make venv` | makes the Python environment in .venv from requirements.txt |
| `make layout` | runs the Magic scripts in layout/ and writes build/layout/pump_core.gds and match_ota.gds |
| `make layout-png` | redraws doc/pump_core_layout.png and doc/match_ota_layout.png from the built layouts |
| `make rules` | measures LU.b and the wide-metal spacing rules on both layouts with layout/check_rules.py |
| `make crossings` | runs the shortest bench of each block at the crossing corners, outside CI (doc/crossings.md) |
| `make montecarlo` | runs the spread bench with 300 fixed-seed samples at tt on the drawn core, outside CI |
| `make gmid` | writes the gm/ID tables into build/gmid |
| `make schematic-png` | redraws the schematic pictures in doc/schematics/ from the leaf schematics, outside CI (needs Xvfb) |
| `make export` | writes the model's mismatch and noise against output voltage and its charge parameters for each corner into build/export, from the last `make signoff`, or else from the corner that the last `make` ran, and names the run it needs when there is neither |
| `make linearity` | runs the model bench at the three corners and the pump bench at tt, and writes the model's charge over +-5 ns at 0.5, 1.5 and 2.5 V, checked at three points against the pump bench, into doc/linearity.md, outside CI |
| `make folding` | drives the model's charge curve with a third-order MASH modulator at 40 MHz and writes the in-band noise it folds, against an ideal pump, into doc/folding.md, outside CI |
| `make figures` | redraws the datasheet's curves in doc/figures/ from a signoff run (SPEC) and the records' model runs, each labelled with the run named by RUN and RECORDS_RUN |
| `make montecarlo-figure` | redraws the Monte Carlo histogram in doc/figures/ from the run of `make montecarlo` |
| `make stimulus` | rewrites the pump bench's clock stimulus |

## Model

The model (doc/model.md) writes mismatch, charge per cycle and output noise as device-level equations fed by each corner's operating points. `make test` runs `make export` after the sign-off runs, which writes, for each corner, build/export/brimatch_mismatch_CORNER.tsv (signed mismatch (Iup - Idn) / I in % and output noise at 1 MHz against output voltage, 0.5 to 2.5 V in 10 mV steps) and build/export/brimatch_charge_CORNER_VOUT.json, the charge parameters at OUT = 0.5, 1.5 and 2.5 V (VOUT written as 0.5, 1.5, 2.5). A synthesizer model reads the mismatch at an output voltage and corner in place of a fixed one:

```
from model.export import mismatch_at
eps = mismatch_at(1.2, "slow_cold")     # (Iup - Idn) / I as a fraction
```

Run these from the repository's root, where the package model/ lies. A voltage outside 0.5 to 2.5 V or a corner that was not exported raises ExportError. Long records take the charge of each cycle from the same parameters, with no simulator:

```
from model.charge import load_parameters, delivered_charge
from model.export import parameters_path
parameters = load_parameters(parameters_path("build/export", "tt", 1.5))
charge = delivered_charge(parameters, 2e-9, previous_phase=-1e-9)   # coulombs, phases in seconds
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `signoff run signoff/brimatch.toml` runs every bench of the whole circuit at the corners of the locked limits file, with pump_core and match_ota simulated from their extracted layouts, and holds each figure to the specification. `signoff run signoff/pump_core.toml` and `signoff run signoff/match_ota.toml` run DRC, LVS and extraction on the two drawn cells, each with one row on the block alone. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | hand-drawn schematics of the five leaf cells with the reason for each size, their symbols, which fix the port order, and the picture script |
| layout/ | hand-written Magic scripts of pump_core and match_ota, the resistor marking, our own rule script and the layout plot |
| spice/ | brimatch.spice, the hand-written top level with its wire-load estimates between blocks |
| benches/ | ngspice decks, the bench phase detector, the loop filter, the post scripts and typical.py, which runs the benches for `make` |
| model/ | the error and noise model and its bench, the export, the records that use the model, the gm/ID table sweep and the pump bench's measurement code |
| plots/ | the scripts that draw the datasheet's curves and tabulate its electrical characteristics |
| tests/ | pytest, tests/cases/, tests/faults/ |
| signoff/ | the configurations, the copied limits, the crossing corners and the pending list |
| doc/ | datasheet, model notes and records, design review, design failures, block and layout notes, crossing record |

The leaf schematics are drawn by hand in xschem from the kit's symbols and are the source of the netlists: `make netlists` writes build/xschem/CELL.spice from each. A test netlists every schematic, fails on any complaint from xschem, and checks the port order that spice/brimatch.spice instantiates by position. benches/pump_stimulus.inc and benches/acquisition_stimulus.inc are generated by their sequence scripts in benches/, the two layout pictures in doc/ by layout/plot_layout.py, the schematic pictures in doc/schematics/ by xschem/plot_schematics.py, the curves in doc/figures/ by the scripts in plots/, and doc/linearity.md and doc/folding.md by model/records.py.
