# Crossing corners

The sign-off corners pair slow devices with cold and a low supply, and fast devices with hot and a high supply, so process and temperature partly cancel. We run the shortest bench of each block once at the crossings that the specification's ranges allow, outside CI:

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_3v0_125c | ss | 3.0 V | 125 C | typical |
| ff_3v0_125c | ff | 3.0 V | 125 C | typical |
| ff_3v6_m40c | ff | 3.6 V | -40 C | typical |
| tt_wcs | tt | 3.3 V | 27 C | wcs |
| tt_bcs | tt | 3.3 V | 27 C | bcs |

The idle buffer's margin depends on the request state, supply and temperature together, so its bench also runs at the other crossings of 3.0 and 3.6 V with -40 and 125 C, for tt, ss and ff devices with typical passives (tt_3v0_m40c, tt_3v0_125c, tt_3v6_m40c, tt_3v6_125c, ss_3v0_m40c, ss_3v6_m40c, ss_3v6_125c, ff_3v0_m40c and ff_3v6_125c).

signoff/crossings/brimatch_crossings.toml includes signoff/brimatch.toml and adds these corners, so every bench runs with pump_core and match_ota extracted and is held to the same rows. `make crossings` runs each of the benches below at the first five crossings with `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner CROSSING` and keeps the logs in build/crossings/. `make crossings CROSSINGS="..." CROSSING_BENCHES=buffer` runs the buffer bench at the others.

| Block | Bench |
|---|---|
| pump_core | headroom, mismatch |
| match_ota | loop, clamp |
| idle_buffer | buffer |
| bias_mirrors | filters |
| switch_drivers | drivers |

## Results

All figures are from the whole circuit with pump_core and match_ota extracted. The drivers, buffer and clamp rows come from run K, `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner CROSSING -j 1` on commit 241b71d, whose idle buffer takes the feed-forward's share out of its rectifiers. The loop rows come from run C, the same command on commit 08ad3fb, and the headroom, mismatch and filters rows from `make crossings` on commit f33352f. Those benches hold UP and DN high, where the rectifier share flows to its rails (the mismatch bench also takes each request alone, for the current that it divides by), and pump_core, match_ota and bias_mirrors have not changed since.

| Figure | Row | ss_3v0_125c | ff_3v0_125c | ff_3v6_m40c | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| V_DS - V_DSAT, main sink, OUT 0.5 V (V) | at least 0.1 | 0.222 | 0.231 | 0.305 | 0.275 | 0.275 |
| V_DS - V_DSAT, main sink, OUT 2.5 V (V) | | 1.493 | 1.637 | 2.193 | 1.867 | 1.867 |
| V_SD - V_SDSAT, main source, OUT 2.5 V (V) | at least 0.1 | 0.248 | 0.258 | 0.929 | 0.597 | 0.597 |
| V_SD - V_SDSAT, main source, OUT 0.5 V (V) | | 1.336 | 1.468 | 1.953 | 1.637 | 1.637 |
| sink switch drop, OUT 0.5 V (mV) | at most 30 | 26.3 | 22.7 | 10.9 | 15.9 | 15.9 |
| source switch drop, OUT 2.5 V (mV) | at most 30 | 26.8 | 19.6 | 17.1 | 20.7 | 20.7 |
| mismatch, worst over 0.5 to 2.5 V (%) | at most 3 | 0.010 | 0.014 | 0.012 | 0.009 | 0.009 |
| mismatch at 1.5 V (%) | at most 1.5 | 0.0045 | 0.0057 | 0.0080 | 0.0061 | 0.0061 |
| loop phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 88.9 | 90.0 | 96.7 | 96.2 | 90.1 |
| loop crossover, least (MHz) | | 1.70 | 2.25 | 2.44 | 1.82 | 2.17 |
| buffer phase margin, worst of 0.5 to 2.5 V and of the request states (deg) | at least 55 | 77.6 | 74.9 | 76.0 | 78.1 | 75.6 |
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 1.11 | 1.06 | 0.80 | 0.79 | 0.79 |
| buffer source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 159.6 | 182.4 | 331.0 | 251.8 | 251.8 |
| buffer sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 331.4 | 345.4 | 408.2 | 364.1 | 364.1 |
| source current, OUT 0 to 0.5 V, least and largest (uA) | 50 to 200 | 92.7, 98.6 | 94.4, 99.0 | 96.3, 98.3 | 95.6, 98.4 | 95.7, 98.5 |
| source current, OUT 2.5 V to VDD, largest (uA) | at most 200 | 102.5 | 103.2 | 105.6 | 103.9 | 103.9 |
| source current on the way back from VDD, largest (uA) | at most 200 | 177.5 | 122.9 | 109.5 | 227.9 | 113.7 |
| sense filter time constant (us) | at least 2 | 3.91 | 3.91 | 5.73 | 6.75 | 3.33 |
| VBN filter corner (kHz) | at most 100 | 44.5 | 44.2 | 30.0 | 26.0 | 51.2 |
| PMOS switch hand-over in current, least of 0.5, 1.5 and 2.5 V (ps) | at least 0 | 114.4 | 103.5 | 38.3 | 54.4 | 70.3 |
| NMOS switch hand-over in current, least (ps) | at least 0 | 101.0 | 80.9 | 30.0 | 41.7 | 43.6 |

### Idle buffer at every crossing

The buffer bench of run K at each crossing, with the least margin over OUT = 0.5, 1.0, 1.5, 2.0 and 2.5 V in each request state, in degrees against at least 55. The crossover lies between 10.3 and 20.7 MHz, and with a lone request IDLE sits within 4.6 mV of OUT.

| Crossing | both high | both low | UP alone | DN alone | source current at 50 mV, least (uA) |
|---|---|---|---|---|---|
| tt_3v0_m40c | 76.3 | 76.6 | 78.5 | 77.7 | 273.0 |
| tt_3v0_125c | 76.7 | 76.9 | 79.1 | 78.0 | 170.8 |
| tt_3v6_m40c | 76.3 | 76.6 | 78.6 | 77.7 | 314.4 |
| tt_3v6_125c | 76.7 | 77.1 | 79.2 | 78.2 | 203.4 |
| ss_3v0_m40c | 76.6 | 76.8 | 78.7 | 78.0 | 256.7 |
| ss_3v0_125c | 77.6 | 77.9 | 79.7 | 78.9 | 159.6 |
| ss_3v6_m40c | 76.6 | 76.8 | 78.8 | 77.9 | 299.8 |
| ss_3v6_125c | 77.6 | 77.9 | 79.7 | 79.0 | 190.1 |
| ff_3v0_m40c | 76.0 | 76.3 | 78.3 | 77.5 | 286.3 |
| ff_3v0_125c | 74.9 | 75.1 | 78.2 | 76.4 | 182.4 |
| ff_3v6_m40c | 76.0 | 76.4 | 78.3 | 77.5 | 331.0 |
| ff_3v6_125c | 74.8 | 75.3 | 78.3 | 76.6 | 217.8 |
| tt_wcs | 78.1 | 78.4 | 80.2 | 79.5 | 251.8 |
| tt_bcs | 75.6 | 76.1 | 78.1 | 77.2 | 251.8 |

## Failures

- The idle buffer sources less than 200 uA with IDLE 50 mV below OUT at four hot crossings: ss_3v0_125c (159.6 to 195.1 uA at 0.5, 1.5 and 2.5 V), tt_3v0_125c (170.8 and 189.4 uA at 0.5 and 2.5 V), ff_3v0_125c (182.4 uA at 0.5 V) and ss_3v6_125c (190.1 uA at 0.5 V). The figure is taken with both requests high, where the rectifier share does not act, and ss_3v0_125c and ff_3v0_125c read the same as before it. The source boost gain of 0.625 was chosen against the settling after the acquisition bench's runs at fast_hot, before the rectifier share (design failures note "Idle buffer: boost gains against the clamp bench and the settling").
- The source current on the way back from VDD reaches 227.9 uA at tt_wcs, against 200 uA. In a plain ngspice copy of run K's folder with the waveforms written out, that value falls at 0.200 us, the end of OUT's 28 mV/ns fall, where the window of the figure starts. IDLE then sits 93 mV above OUT, the current falls below 200 uA within 1 ns, and after 0.21 us it stays at or below 102 uA.
- The gm/ID rows (at least 8) are rows at 27 C, where the cells are sized. At 125 C the cells read 6.6 to 7.0, as the T^0.75 growth of V_DSAT predicts, and V_DS - V_DSAT stays at 0.22 V or more.
- At ss_3v0_125c the loop crosses over at 1.70 MHz with OUT at 0.5 V, below the 2 MHz of the stability budget, with 88.9 degrees of margin. No row depends on the crossover.
- The drivers' power row holds at tt alone, and the crossings print up to 178.9 uW at ff_3v6_m40c for reference.

Every other row holds at every crossing. The drivers bench prints three OUT values each, and the table gives the worst.
