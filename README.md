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
            OUT --------------->[ idle_buffer ]--IDLE--------------------------^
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
| OUT | pump_core | loop filter, match_ota's sense filter, idle_buffer's input |

## Results

RESULTS_TABLE

## Use

```
make          # netlists and layouts, then every bench of the whole circuit at typical
make test     # pytest, our own layout rule script, then signoff run on each configuration in signoff/
```

`make test` is the test command, and `.ci/run` calls it after installing what it needs. Other targets:

| Target | What it does |
|---|---|
| `make layout` | runs the Magic scripts in layout/ and writes build/layout/pump_core.gds and match_ota.gds |
| `make layout-png` | redraws doc/pump_core_layout.png and doc/match_ota_layout.png from the built layouts |
| `make rules` | measures LU.b and the wide-metal spacing rules on both layouts with layout/check_rules.py |
| `make crossings` | runs the shortest bench of each block at the crossing corners, outside CI (doc/crossings.md) |
| `make montecarlo` | runs the spread bench with 300 fixed-seed samples at tt on the drawn core, outside CI |
| `make gmid` | writes the gm/ID tables into build/gmid |
| `make schematics` | redraws the leaf schematics from their device lists |
| `make stimulus` | rewrites the pump bench's clock stimulus |

The machine must hold ngspice, xschem, Magic, netgen, KLayout with its Python module, signoff and the IHP SG13G2 kit under PDK_ROOT.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `signoff run signoff/brimatch.toml` runs every bench of the whole circuit at the corners of the locked limits file, with pump_core and match_ota simulated from their extracted layouts, and holds each figure to the specification. `signoff run signoff/pump_core.toml` and `signoff run signoff/match_ota.toml` run DRC, LVS and extraction on the two drawn cells, each with one row on the block alone. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/src/ | hand-written device lists of the five leaf cells, with the reason for each size |
| xschem/ | leaf schematics and symbols, drawn from the device lists by xschem/draw.py |
| layout/ | hand-written Magic scripts of pump_core and match_ota, the resistor marking, our own rule script and the layout plot |
| spice/ | brimatch.spice, the hand-written top level with its wire-load estimates between blocks |
| benches/ | ngspice decks, the bench phase detector, the loop filter and the post scripts |
| model/ | gm/ID table sweep and the pump bench's measurement code |
| tests/ | pytest, tests/cases/, tests/faults/ |
| signoff/ | the configurations, the copied limits, the crossing corners and the pending list |
| doc/ | design review, design failures, block and layout notes, crossing record |

The leaf schematics are generated: edit the device list in xschem/src/ and run `make schematics`, never the .sch by hand. A test fails when a committed schematic differs from what draw.py writes. benches/pump_stimulus.inc and benches/acquisition_stimulus.inc are generated by their sequence scripts in benches/ in the same way, and the two layout pictures in doc/ by layout/plot_layout.py.
