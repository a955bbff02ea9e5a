# Matching OTA

match_ota holds the main source at the sink's current over the output range. It contains the single-stage OTA with complementary input pairs, the low-pass through which the OTA reads OUT, the Miller network of the matching loop, and the floor and ceiling that keep the source on outside the range. It is an xschem leaf cell drawn from the device list xschem/src/match_ota.cir.

## Design

The OTA compares REP (INP) with a low-passed copy of OUT (INM) and drives PGATE, the gate of both source arrays. The replica source and its load on REP form the second stage, so Cc with Rz from PGATE to CC splits the poles.

| Part | Devices | Value at tt | Reason |
|---|---|---|---|
| sense low-pass | XRS1 to XRS8 (rhigh), XCS1 to XCS5 (MIM) | 650 kOhm, 6.9 pF, 4.9 us | at least 2 us at bcs and 125 C, where rhigh is about 0.6 of typical |
| Miller capacitor | XCC1 to XCC6 (MIM) | 8.3 pF | loop crossover 2 to 5 MHz |
| nulling resistor | XRZ (rppd) | 3.7 kOhm | about three times 1/gm of the replica source, and rppd changes little with temperature |
| floor divider and follower | XRL1 to XRL11, XMGL, XMFL | VL = 0.20 to 0.27 V | source on below the range |
| ceiling divider and follower | XRH1 to XRH11, XMGH, XMFH | VDD - VH = 0.20 to 0.28 V | source bounded above the range |

Every resistor except XRZ is the same 0.5 by 27.5 um rhigh unit (82 kOhm), and every capacitor the same 30 by 30 um MIM unit, so the cell can be drawn from two generator calls repeated.

## Floor and ceiling

Below the range the matching loop alone would follow OUT down, and REP would leave the replica sink no V_DS. We bound the voltage that the OTA compares with instead of acting on PGATE. An NMOS follower (XMFL) holds INM no lower than about VL, and a PMOS follower in its own well (XMFH) holds it no higher than about VH. The loop then sets REP to the bound, and the source carries what the replica sink carries there, about 95 uA, whatever OUT does.

Each follower's gate comes from a diode of the same type in a chain of eleven resistor units. The diode sits between ten units and one, so VL = (VDD - VGS) / 11 and VDD - VH = (VDD - VSG) / 11, which do not depend on the resistor corner. The diodes are ten times the followers and work in weak inversion. A follower's current then falls by e for every thermal voltage that INM rises above its bound, about 34 mV at 125 C, so at 0.5 V it leaves INM within 0.6 mV of OUT at fast_hot.

| Figure (benches/clamp.sp) | tt | slow_cold | fast_hot |
|---|---|---|---|
| least source current, OUT 0 to 0.5 V, OTA offset 0 and +-10 mV (uA) | 95.4 | 93.8 | 96.8 |
| largest source current, OUT 0 to 0.5 V (uA) | 98.5 | 97.9 | 99.1 |
| largest source current, OUT 2.5 V to VDD (uA) | 103.9 | 103.0 | 104.4 |

A source bounded this way keeps the sign of the charge after OUT has sat at a rail. benches/recovery.sp holds OUT at 0.1 V or at VDD - 30 mV until the sense filter has settled, then runs cycles with DIV 2 ns ahead of REF. Every one of the first four cycles draws charge from OUT at every corner, with the least at 33 fC (fast_hot, bottom). The first cut's clamp, which grounded PGATE, gave -4960 fC in the first cycle at tt from 0.1 V.

## Mismatch at the bottom of the range

The first cut's mismatch rose at 0.5 V to -0.19% at tt and -0.41% at fast_hot, against less than 0.01% from 1.0 V up. The cause was the clamp's PMOS pair, which compared the sensed OUT with VR = VDD/11 and pulled PGATE down through a mirror of gain 15. At 0.5 V its gate difference was only 0.17 V at fast_hot, and at 125 C the pair still passed a few percent of its tail. The OTA had to cancel that current at PGATE, which took 30 mV (tt) to 73 mV (fast_hot) of REP above OUT. With g_ds of the current cells that costs the mismatch above. Neither the OTA's input stage nor the sink's headroom showed it, since without the clamp REP - OUT at 0.5 V stays at 1.3 to 2.5 mV.

The floor acts through the source of a follower rather than the gate of a pair, so its leakage falls with the full thermal voltage and not with the slope factor. With the new clamp the mismatch at 0.5 V is -0.009% at tt, -0.006% at slow_cold and -0.021% at fast_hot. Against a copy with both followers removed it moves the mismatch by less than 0.006% over 0.5 to 2.5 V at the three corners.

## Checks

The figures here are from the schematic at commit RESULTS_COMMIT, from `signoff sim signoff/brimatch.toml BENCH --corner CORNER`, except the comparison without followers, which is a scratch deck outside the project.
