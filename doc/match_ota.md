# Matching OTA

match_ota holds the main source at the sink's current over the output range. It contains the single-stage OTA with complementary input pairs, the low-pass through which the OTA reads OUT, the Miller network of the matching loop, and the floor and ceiling that keep the source on outside the range. Its schematic, xschem/match_ota.sch, is drawn by hand from the kit's symbols, with the OTA and the Miller network in the upper row and the sense low-pass, floor and ceiling in the lower one.

![match_ota schematic](schematics/match_ota.png)

The picture is generated from the schematic by `make schematic-png` (xschem/plot_schematics.py) and committed with its generator.

## Design

The OTA compares REP (INP) with a low-passed copy of OUT (INM) and drives PGATE, the gate of both source arrays. The replica source and its load on REP form the second stage, so Cc with Rz from PGATE to CC splits the poles.

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input, REP in the top level |
| CC | inout | Miller terminal, REP in the top level, kept apart so that a bench can break the loop at INP alone |
| OUT | input | pump output, read through the sense low-pass |
| PGATE | output | gate of the main and replica source arrays |
| NBIAS | input | gate of the NMOS tail, the reference diode |
| PBIAS | input | gate of the PMOS tail |
| STB, STB_B | input | power-on bypass of the sense low-pass, active while STB is high |
| VDD, VSS | supply | analog supply and ground |

| Part | Devices | Value at tt | Reason |
|---|---|---|---|
| sense low-pass | XRS1 to XRS8 (rhigh), XCS1 to XCS5 (MIM) | 650 kOhm, 6.8 pF, 4.9 us | at least 2 us at bcs and 125 C, where rhigh is about 0.6 of typical |
| Miller capacitor | XCC1 to XCC6 (MIM) | 8.1 pF | loop crossover 2 to 5 MHz |
| nulling resistor | XRZ (rppd) | 3.7 kOhm | about three times 1/gm of the replica source, and rppd changes little with temperature |
| floor divider and follower | XRL1 to XRL11, XMGL, XMFL | VL = 0.20 to 0.27 V | source on below the range |
| ceiling divider and follower | XRH1 to XRH11, XMGH, XMFH | VDD - VH = 0.20 to 0.28 V | source bounded above the range |

Every resistor except XRZ is the same 0.5 by 27.5 um rhigh unit (82 kOhm), and every capacitor the same 30 by 30 um MIM unit, so the cell can be drawn from two generator calls repeated.

## Floor and ceiling

Below the range the matching loop alone would follow OUT down, and REP would leave the replica sink no V_DS. We bound the voltage that the OTA compares with instead of acting on PGATE. An NMOS follower (XMFL) holds INM no lower than about VL, and a PMOS follower in its own well (XMFH) holds it no higher than about VH. The loop then sets REP to the bound, and the source carries what the replica sink carries there, about 95 uA, whatever OUT does.

Each follower's gate comes from a diode of the same type in a chain of eleven resistor units. The diode sits between ten units and one, so VL = (VDD - VGS) / 11 and VDD - VH = (VDD - VSG) / 11, which do not depend on the resistor corner. The diodes are ten times the followers and work in weak inversion. A follower's current then falls by e for every thermal voltage that INM rises above its bound, about 34 mV at 125 C, so at 0.5 V it leaves INM within 0.9 mV of OUT at fast_hot.

| Figure (benches/clamp.sp) | tt | slow_cold | fast_hot |
|---|---|---|---|
| least source current, OUT 0 to 0.5 V, OTA offset 0 and +-10 mV (uA) | 95.4 | 93.8 | 96.8 |
| largest source current, OUT 0 to 0.5 V (uA) | 98.5 | 97.9 | 99.1 |
| largest source current, OUT 2.5 V to VDD (uA) | 103.9 | 103.0 | 104.4 |
| largest source current after OUT drops from VDD - 30 mV to 0.5 V (uA) | 116.9 | 105.4 | 121.8 |

The last row covers the way back from the top rail, while the sensed OUT still lags at the ceiling. The first cut's clamp passed 3.1 mA there at tt and 3.8 mA at fast_hot, because the OTA had grounded PGATE while the sensed OUT sat near VDD.

A source bounded this way keeps the sign of the charge after OUT has sat at a rail. benches/recovery.sp holds OUT at 0.1 V or at VDD - 30 mV until the sense filter has settled, then runs cycles with DIV 2 ns ahead of REF. It prints the charge drawn from OUT, so the right sign is a positive figure. The first cut's clamp, which grounded PGATE, instead delivered 4960 fC into OUT in the first cycle from 0.1 V at tt.

| Charge drawn from OUT, first four cycles (fC) | tt | slow_cold | fast_hot |
|---|---|---|---|
| from 0.1 V, first cycle | 77.4 | 97.1 | 38.7 |
| from 0.1 V, least | 73.8 | 93.8 | 34.7 |
| from VDD - 30 mV, first cycle | 364.1 | 337.1 | 411.1 |
| from VDD - 30 mV, least | 353.3 | 331.2 | 394.4 |

## Mismatch at the bottom of the range

The first cut's mismatch rose at 0.5 V to -0.19% at tt and -0.41% at fast_hot, against less than 0.01% from 1.0 V up. The cause was the clamp's PMOS pair, which compared the sensed OUT with VR = VDD/11 and pulled PGATE down through a mirror of gain 15. At 0.5 V its gate difference was only 0.17 V at fast_hot, and at 125 C the pair still passed a few percent of its tail. The OTA had to cancel that current at PGATE, which took 30 mV (tt) to 73 mV (fast_hot) of REP above OUT. With g_ds of the current cells that costs the mismatch above. Neither the OTA's input stage nor the sink's headroom showed it, since without the clamp REP - OUT at 0.5 V stays at 1.3 to 2.5 mV.

The floor acts through the source of a follower rather than the gate of a pair, so its leakage falls with the full thermal voltage and not with the slope factor. With the new clamp the mismatch at 0.5 V is -0.009% at tt, -0.006% at slow_cold and -0.021% at fast_hot. Against a copy with both followers removed it moves the mismatch by at most 0.0074% over 0.5 to 2.5 V at the three corners (fast_hot, at 0.5 V). At 3.0 V and 125 C the ceiling sits only 0.22 V above the range, and the shift grows to 0.009% at 2.5 V. The clamp bench prints the sensed OUT's largest offset from OUT over the range, at most 0.88 mV (fast_hot, at the floor's end).

## Filters and loop

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| sense filter time constant (us) | at least 2 | 4.88 | 7.78 | 2.62 |
| VBN filter corner (kHz) | at most 100 | 35.3 | 22.4 | 64.7 |
| loop phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 94.2 | 99.5 | 87.1 |
| mismatch over 0.5 to 2.5 V (%) | at most 3 | 0.009 | 0.006 | 0.023 |
| start-up to 0.5 V on the 470 pF capacitor (us) | at most 10 | 6.98 | 8.97 | 4.73 |

benches/filters.sp reads both time constants from the -3 dB corners of small-signal runs in place, the sense filter from OUT to INM and the VBN filter from the reference diode to VBN. It drives the two filters in separate runs, because OUT reaches VBN through the sink arrays' gate-drain capacitance.

## Checks

The figures here are from the schematic, from `signoff sim signoff/brimatch.toml BENCH --corner CORNER` on the cells of commit a73fe8d. The comparison without followers and the 3.0 V, 125 C points come from scratch decks that are not part of the project.
