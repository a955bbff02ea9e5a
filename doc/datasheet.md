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
