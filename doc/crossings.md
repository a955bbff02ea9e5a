# Crossing corners

The sign-off corners pair slow devices with cold and a low supply, and fast devices with hot and a high supply, so process and temperature partly cancel. We run the shortest bench of each block once at the crossings that the specification's ranges allow, outside CI:

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_3v0_125c | ss | 3.0 V | 125 C | typical |
| ff_3v0_125c | ff | 3.0 V | 125 C | typical |
| ff_3v6_m40c | ff | 3.6 V | -40 C | typical |
| tt_wcs | tt | 3.3 V | 27 C | wcs |
| tt_bcs | tt | 3.3 V | 27 C | bcs |

signoff/crossings/brimatch_crossings.toml includes signoff/brimatch.toml and adds these corners, so every bench runs with pump_core and match_ota extracted and is held to the same rows. `make crossings` runs each of the benches below at each crossing with `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner CROSSING` and keeps the logs in build/crossings/.

| Block | Bench |
|---|---|
| pump_core | headroom, mismatch |
| match_ota | loop, clamp |
| idle_buffer | buffer |
| bias_mirrors | filters |
| switch_drivers | drivers |

## Results

All figures are from the whole circuit with pump_core and match_ota extracted. The drivers, buffer, clamp and loop rows come from run C, `signoff sim signoff/crossings/brimatch_crossings.toml BENCH --corner ss_3v0_125c,ff_3v0_125c,ff_3v6_m40c,tt_wcs,tt_bcs -j 4` (or `-j 2`) on commit 08ad3fb, whose cells are those of commit 66d07b2 (class AB idle buffer with the feed-forward of UP and DN, level-following drivers). The headroom, mismatch and filters rows come from `make crossings` on commit f33352f. Their benches do not switch, and pump_core, match_ota and bias_mirrors have not changed since.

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
| buffer phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 77.6 | 74.8 | 76.0 | 78.1 | 75.6 |
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 1.11 | 1.06 | 0.80 | 0.79 | 0.79 |
| buffer source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 159.6 | 182.4 | 331.0 | 251.8 | 251.8 |
| buffer sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 331.4 | 345.4 | 408.2 | 364.1 | 364.1 |
| source current, OUT 0 to 0.5 V, least and largest (uA) | 50 to 200 | 92.7, 98.6 | 94.4, 99.0 | 96.3, 98.3 | 95.6, 98.4 | 95.7, 98.5 |
| source current, OUT 2.5 V to VDD, largest (uA) | at most 200 | 102.5 | 103.6 | 110.4 | 104.7 | 104.7 |
| source current on the way back from VDD, largest (uA) | at most 200 | 200.7 | 143.9 | 116.9 | 254.7 | 102.1 |
| sense filter time constant (us) | at least 2 | 3.91 | 3.91 | 5.73 | 6.75 | 3.33 |
| VBN filter corner (kHz) | at most 100 | 44.5 | 44.2 | 30.0 | 26.0 | 51.2 |
| PMOS switch hand-over in current, least of 0.5, 1.5 and 2.5 V (ps) | at least 0 | 112.6 | 100.6 | 40.3 | 55.8 | 70.8 |
| NMOS switch hand-over in current, least (ps) | at least 0 | 99.8 | 81.0 | 29.7 | 41.5 | 41.7 |

## Failures

- The idle buffer sources less than 200 uA with IDLE 50 mV below OUT at ss_3v0_125c (159.6 to 195.1 uA at 0.5, 1.5 and 2.5 V) and at 0.5 V at ff_3v0_125c (182.4 uA). Its source boost gain of 0.625 holds the settling after the acquisition bench's runs at fast_hot. A gain of 0.75 gave 264.3 uA at ss_3v0_125c but 10.3 fC of settling at fast_hot (design failures note "Idle buffer: boost gains against the clamp bench and the settling").
- The source current on the way back from VDD reaches 200.7 uA at ss_3v0_125c and 254.7 uA at tt_wcs, against 200 uA. At fast_hot on commit 49446b3 the largest value of this figure fell in the last nanoseconds of OUT's 28 mV/ns fall, when the current into OUT still carries the charge of OUT's own capacitance. We have not looked at the waveforms of these crossings.
- The gm/ID rows (at least 8) are rows at 27 C, where the cells are sized. At 125 C the cells read 6.6 to 7.0, as the T^0.75 growth of V_DSAT predicts, and V_DS - V_DSAT stays at 0.22 V or more.
- At ss_3v0_125c the loop crosses over at 1.70 MHz with OUT at 0.5 V, below the 2 MHz of the stability budget, with 88.9 degrees of margin. No row depends on the crossover.
- The drivers' power row holds at tt alone, and the crossings print up to 178.6 uW at ff_3v6_m40c for reference.

Every other row holds at every crossing. The drivers bench prints three OUT values each, and the table gives the worst.
