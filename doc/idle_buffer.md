# Idle buffer

idle_buffer holds IDLE at OUT, so that the steering switches of pump_core hand the source and sink between two nodes at the same voltage. It is a single-stage OTA with complementary input pairs, cascoded mirrors into an eight-to-one push-pull output, a class AB boost that adds to the output mirrors once the error grows, and a feed-forward of UP and DN into the output mirrors. IDLE carries the 20 pF MIM hold capacitor, which sets the dominant pole. Its schematic, xschem/idle_buffer.sch, is drawn by hand from the kit's symbols, with every device labelled at its pins and the reason for its size beside it.

| Port | Direction | Description |
|---|---|---|
| INP | input | OUT in the top level |
| FB | input | inverting input, IDLE in the top level, kept apart so that a bench can break the loop |
| IDLE | output | idle node, with the hold capacitor |
| NBIAS | input | gate of the NMOS tail, the reference diode (IREF in the top level) |
| PBIAS | input | gate of the PMOS tail |
| UP | input | pump-up request from the phase detector, for the feed-forward |
| DN | input | pump-down request from the phase detector, for the feed-forward |
| VDD, VSS | supply | analog supply and ground |

## Design

The NMOS pair (M1, M2) and the PMOS pair (M3, M4) each have a 12.5 uA tail, and the tail switches of the first cut still hand both tails to the pair that works at the ends of the range. Both pairs are drawn at L = 0.5 um. IDLE moves the tails TN and TP as it recovers from each pulse, and the pairs' gate capacitance carries that motion into OUT, where it appears as charge history. At L = 1 um and the same W/L the pairs put four times as much gate area on OUT, and the pump bench's history term was 2.4 fC at tt instead of 0.1 fC. The NMOS pair's currents enter the PMOS mirror inputs at A and C, the PMOS pair's the NMOS mirror inputs at B and D. M9 copies C into B and M12 copies D into A, so A carries the NMOS pair's INP-side and the PMOS pair's FB-side current, and B the other two. M13 and M14 copy A and B eight times into IDLE.

Every mirror device sits under a cascode at twice its width and length, biased from VCP and VCN. The mirror devices then see the same V_DS (about 0.4 V from their rail at tt) whatever OUT is, so the copies into B, A and IDLE follow neither OUT nor the tail switching at the ends of the range. The DC gain is 57 to 76 dB at tt, where the first cut had 37 to 45 dB and IDLE sat 9.4 mV above OUT at 0.5 V. The mirror devices are L = 0.5 um, which keeps the poles at A, B, C and D well above the crossover, and the cascodes at L = 1 um give the gain. VCP is a long PMOS diode on a 1.8 uA copy of NBIAS, and VCN a long NMOS diode on a 2.2 uA copy of PBIAS. Each output stack (M13 with MC13, M14 with MC14) then works with the 0.5 V it has at its end of the range at slow_cold.

### Class AB boost

The output mirrors alone give at most eight times the tails, and less with 50 mV of error. The boost compares quarter copies of A and B.

- MA1 and MB1 (with their cascodes) meet at X1, which carries I_A/4 - I_B/4 less MDZ1's 0.8 uA. When that is positive it flows in the diode MD1, and MX1 takes 1.5 times MD1's current from A while MX4 takes it once from B. The buffer then sources more and sinks less.
- MA2 and MB2 meet at X2, which carries I_B/4 - I_A/4 less MDZ2's 0.6 uA into the diode MP2. MX2 adds 2.5 times MP2's current to B and MX3 once to A, so the buffer sinks more and sources less.

At rest both rectifiers are off by the dead-zone currents, about 3 uA of difference between A and B or 15 mV at the input. The boost leaves the offset and the small-signal loop alone. Past the dead zone each boost sees its own output through the quarter copies, with a loop gain of 0.625 for the source and 0.875 for the sink. The gains are a compromise. The boost's own time constant grows as 1/(1 - gain), so a high gain makes it slow to let go at the end of a long pulse, and IDLE then overshoots OUT. A source gain of 0.75 left 10.3 fC in the first zero-error cycle after the acquisition bench's runs at fast_hot and 2.5 V, against 4.6 fC with 0.625. A low gain gives too little drive, and with a sink gain of 0.75 IDLE trailed the clamp bench's fall of OUT so far that OUT drew 199 to 203 uA at fast_hot, against 139 uA with 0.875 and a limit of 200 uA. Both are ratios of equal fingers, which hold at every corner, so the boost multiplies the excess by 2.7 and 8 and is bounded, and it cannot latch. For that reason M7 and M13 are drawn in equal 4 um fingers and M10 and M14 in equal 2 um fingers, and each copy is one whole finger.

### Pulse feed-forward

While UP alone is high, the source current goes to OUT and the sink keeps taking I from IDLE. While DN alone is high, the sink current comes from OUT and the source keeps giving I to IDLE. A loop that crosses over at 10 to 16 MHz lets IDLE run off at up to 6 mV per ns of such a pulse, and the steering pair that is in triode at each end of the range (P at the top, N at the bottom) then exchanges charge between OUT and the displaced IDLE at its changeovers. The late pulse of a cycle meets the displaced IDLE at both of its edges and the leading pulse only at its end, so the exchange bent the two halves of the charge curve apart by about 1% at each end of the range (design failures note "Slope kink at the ends from IDLE's excursion").

The feed-forward gives the output stage that current directly.

- MFN is one sink unit on NBIAS, 12.5 uA. While UP is high and DN low, MSN1 and MSN2 steer it out of A, so M7 carries 12.5 uA more and M13 gives 100 uA more into IDLE.
- MFP is one source unit on PBIAS. While DN is high and UP low, MSP1 and MSP2 steer it into B, and M14 takes 100 uA more out of IDLE.
- Otherwise each unit flows to its rail through its dump switches (MKN1 and MKN2 to VDD, MKP1 and MKP2 to VSS). A unit that was switched off at its drain let that node reach a rail, and its charge landed on B at the next pulse as a sink of several hundred uA.

With both requests high, as in every reset overlap and in the buffer bench, neither unit acts, since the pump then takes nothing from IDLE. The amount is the ratio of a tail unit to the pump's unit and the output mirrors' ratio of eight, so it holds at every corner. The loop corrects the rest, and IDLE now moves by about 3 mV per ns of a lone pulse. UP and DN each drive 1.5 um of gate in the buffer's inverters and 1.5 um in its switches, beside the drivers' 3 um.

### Sizes

| Part | Devices | Size | Reason |
|---|---|---|---|
| NMOS pair | M1, M2 | 20/0.5 um, 2 fingers | W/L 40 at a quarter of the first class AB buffer's gate area, for the charge history |
| PMOS pair | M3, M4 | 80/0.5 um, 8 fingers, own well | half the gate area of 80/1 um, and the gm that holds the offset at 0.5 V, fast_hot (40/0.5 um gave 1.58 mV) |
| tails | M5, M6 | as the first cut | one sink and one source unit, 12.5 uA |
| PMOS mirror inputs | M7, M8 | 16/0.5 and 12/0.5 um | gm/ID 10.5 at 12.8 uA and 12 at 6.2 uA (tt) |
| NMOS mirror inputs | M10, M11 | 8/0.5 um | gm/ID 15 at 12.8 uA and 17.5 at 6.6 uA (tt) |
| output mirrors | M13, M14 | 128/0.5 and 64/0.5 um, 32 fingers | eight times M7 and M10, 103 uA at rest |
| cascodes | MC7 to MC14 | twice the mirror device's W at L = 1 um | gain at 125 C, where L = 0.5 um left 1.9 mV of offset |
| cascode bias | MBP, MNB, MBN, MPB | 1/4 and 1/6 um diodes | VCP 1.37 V below VDD, VCN 1.14 V (tt) |
| rectifier copies | MA1, MA2, MB1, MB2 | one finger of M7 and M10 | a quarter of I_A and I_B |
| rectifier diodes | MD1, MP2 | two 1 um fingers | the unit of MX1 to MX4 |
| boost | MX1, MX4, MX2, MX3 | 3, 2, 5 and 2 fingers | loop gains 0.625 and 0.875 |
| dead zone | MDZ1, MDZ2 | 1/2 and 2/2 um | 0.8 and 0.6 uA (tt) |
| hold capacitor | XCI1 to XCI4 | four 5 pF MIM units | 20 pF |
| feed-forward units | MFN, MFP | as M5 and M6 | one tail unit each, 12.5 uA, eight times that at the output |
| feed-forward switches | MSN1, MSN2, MKN1, MKN2 and MSP1, MSP2, MKP1, MKP2 | NMOS 0.5/0.45 um, PMOS 1/0.45 um | 12.5 uA with little gate on UP and DN |
| request inverters | MIP1, MIN1, MIP2, MIN2 | PMOS 1/0.45 um, NMOS 0.5/0.45 um | DN_B and UP_B for the steering |

The buffer draws 153.2 uA at rest from VDD with OUT at 1.5 V (tt), 163.9 uA at 0.5 V and 169.2 uA at 2.5 V, against 149.1, 155.3 and 165.2 uA for the first cut on commit f6afe07. Both come from an .op of the whole circuit at tt with the buffer on its own supply, plain ngspice on each commit's netlists. The feed-forward units add two tail units, 25 uA, to these figures.

## Results

### Sign-off run

The figures below come from run F of the datasheet, `make signoff` on commit 66d07b2, with pump_core and match_ota extracted and the other cells from their schematics. That commit holds the feed-forward and the boost gains of 0.625 and 0.875.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 0.79 | 0.59 | 1.33 |
| source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 251.8 | 256.6 | 217.8 |
| sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 364.1 | 344.8 | 360.8 |
| phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 77.0 | 77.7 | 73.3 |
| broken copy's IDLE against the closed copy's (mV) | at most 1 | 1.3e-6 | 1.2e-6 | 1.5e-6 |
| largest \|IDLE - OUT\| through ten 20 ns pulses, 0.5 and 2.5 V (mV) | at most 50 | 70.9, 85.7 | 66.9, 78.2 | 90.4, 106.9 |
| first zero-error charge less the steady one, 0.5 and 2.5 V (fC) | at most 2.5 | 0.43, 0.28 | 0.39, 1.22 | 0.85, 0.20 |
| charge history at 0.5, 1.5 and 2.5 V (fC) | at most 2.5 | 0.10, 0.72, 0.53 | 0.14, 0.62, 0.80 | 0.34, 0.67, 0.21 |
| largest source current after OUT falls from the top rail (uA) | at most 200 | 155.2 | 124.8 | 165.8 |

Every row is met except the IDLE error through the runs of 20 ns pulses, which stays pending. The feed-forward halves IDLE's excursion during a pulse of the pump bench, but a 20 ns pulse still outlasts the loop, and at 2.5 V the error grew from 63.0 to 85.7 mV at tt against commit 49446b3.

### With the pulse feed-forward

All figures in this part come from the whole circuit with pump_core and match_ota extracted and the other cells from their schematics, on commit e2c666d, whose sink boost gain was 0.75. The charge figures are from `signoff sim signoff/brimatch.toml charge --corner tt,slow_cold,fast_hot -j 2`.

| Corner | OUT (V) | kink_pct | history_signed_fc | zero_fc | full_scale_fc | idle_step_pos_mv, idle_step_neg_mv | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | -0.427 | -0.11 | -3.83 | 486.73 | -16.4, +10.9 | 1.946 |
| tt | 2.5 | +0.090 | -0.53 | -5.53 | 510.50 | -14.8, +15.8 | 2.072 |
| slow_cold | 0.5 | -0.367 | +0.18 | -2.88 | 484.32 | -13.8, +9.4 | 1.721 |
| slow_cold | 2.5 | +0.098 | -0.79 | -2.55 | 506.31 | -12.6, +13.5 | 1.774 |
| fast_hot | 0.5 | -0.524 | -0.36 | -4.49 | 489.02 | -20.9, +13.5 | 2.217 |
| fast_hot | 2.5 | +0.023 | +0.18 | -6.36 | 510.78 | -19.1, +18.5 | 2.294 |

On commit 49446b3 the same bench at tt gave kinks of -1.08 and +1.81%, history terms of +0.20 and -2.96 fC and IDLE steps of -31.8 and +30.6 mV at 0.5 V and -29.7 and +35.8 mV at 2.5 V. The rows kink_ends (at most 1%) and history_ends (at most 2.5 fC) now hold at every corner, with 0.52% and 0.79 fC as the worst. The zero-error charge does not follow IDLE. It is the difference of UP's and DN's current windows (Switch drivers, Current windows of UP and DN), and zero_charge_ends stays unmet with 2.55 to 6.36 fC.

The buffer bench, `signoff sim signoff/brimatch.toml buffer --corner tt,slow_cold,fast_hot -j 1`:

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 0.79 | 0.59 | 1.33 |
| source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 251.8 | 256.7 | 217.8 |
| sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 276.1 | 274.1 | 228.5 |
| phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 77.0 | 77.7 | 73.3 |
| broken copy's IDLE against the closed copy's (mV) | at most 1 | 1.3e-6 | 1.2e-6 | 1.4e-6 |

The bench holds UP and DN high, so the feed-forward units flow to their rails, and its figures are those of the buffer without them. A plain ngspice copy of the tt, 0.5 V run with the buffer of commit 49446b3 gave the same offset, output currents and phase margin to 0.01. The output currents are lower than in the table below, which was made before the input pairs and the boost gains were changed to those of commit 49446b3.

The pump bench at tt, `signoff sim signoff/brimatch.toml pump --corner tt`, gave an INL of 0.133% of full scale, a history term of +0.71 fC, a kink of -0.28%, a zero-error charge of -2.81 fC, a full scale of 499.29 fC, IDLE steps of -18.8 and +13.5 mV and 2.010 mW for the whole circuit, against 2.1 mW.

### Before the feed-forward

The whole circuit, with pump_core and match_ota extracted and idle_buffer from its schematic, in `signoff sim signoff/brimatch.toml buffer --corner tt,slow_cold,fast_hot -j 1` and `signoff sim signoff/brimatch.toml acquisition --corner tt,slow_cold,fast_hot -j 2` on commit 1336736.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 0.48 | 0.36 | 0.97 |
| source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 352.2 | 330.3 | 351.3 |
| sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 352.5 | 348.3 | 342.1 |
| phase margin, worst of 0.5 to 2.5 V (deg) | at least 55 | 76.2 | 77.1 | 72.5 |
| broken copy's IDLE against the closed copy's (mV) | at most 1 | 1.4e-6 | 1.3e-6 | 1.5e-6 |
| largest \|IDLE - OUT\| through ten 20 ns pulses, 0.5 and 2.5 V (mV) | at most 50 | 81.4, 70.3 | 72.1, 64.4 | 95.7, 87.6 |
| first zero-error charge less the steady one, 0.5 and 2.5 V (fC) | at most 2.5 | 0.44, 3.26 | 1.22, 0.92 | 3.36, 0.96 |

The acquisition rows are not met. Through the runs of long pulses the pump ramps IDLE at 5 mV/ns, and a loop that crosses over at 10 to 16 MHz on 20 pF lags such a ramp by 60 to 80 mV before the boost has turned on, although the buffer then drives more than 330 uA. The first cut reached 103.7 to 152.6 mV. After the runs OUT still moves while the synthesizer loop settles, and IDLE follows it 2 to 3 mV behind, which leaves up to 3.4 fC in the first zero-error cycle where the first cut left at most 1.82 fC. Holding a fixed VCP and VCN in place of their diodes did not change that tail.

The pump bench at tt (`signoff sim signoff/brimatch.toml pump --corner tt` on commit 1336736) gives the whole circuit's power and the buffer's part in the charge per cycle.

| Figure (pump bench, tt) | Limit | first cut, run P (25defd7) | class AB buffer (1336736) |
|---|---|---|---|
| power at 40 MHz (mW) | at most 2.1 | 1.92 | 1.932 |
| charge linearity at 1.5 V (% of full scale) | at most 0.3 | 0.102 | 0.130 |
| charge history (fC) | at most 2.5 | 1.29 | 2.419 |
| IDLE step through a +5 ns and a -5 ns pulse (mV) | | -37.5, +35.4 | -34.9, +35.1 |

The charge history nearly doubled. It sits 0.08 fC inside its limit at tt and misses it at the other corners, 2.565 fC at slow_cold and 2.987 fC at fast_hot against 1.50 and 0.70 fC in run P (`signoff sim signoff/brimatch.toml pump --corner slow_cold,fast_hot -j 2` on commit 1336736). We have not found why. The rest offset at 1.5 V fell from -1.37 to -0.13 mV, which changes the charge that C (V_IDLE - V_OUT) brings into OUT, but not by this much.

The start-up bench at slow_cold (`signoff sim signoff/brimatch.toml startup --corner slow_cold` on commit 1336736) reads 8.87 us against 10 us, and with the supply ramped from 0 V in 200 ns IDLE is within 0.4 mV of OUT at 4 us at 0.5 and 2.5 V (slow_cold, plain ngspice on the same netlists).

The buffer bench holds the broken loop and a closed copy of the whole circuit (brimatch, UP and DN high, OUT at vout) in one deck. The offset is read from the closed copy, and the row on the two copies' IDLE shows that the broken loop's operating point is the closed circuit's.

## Model

The model reads the buffer through `netlist.buffer_groups`, which finds the pairs, the tails and each mirror device under its cascode, with the roles of the matching OTA's groups. Its transconductance is the class A one, and its current limit (`mismatch.ota_current_limit`) the class A bound of eight times the tails, which the boost exceeds. `signoff sim signoff/brimatch.toml model --corner tt` on commit 1336736 gives error_pp 0.0013 percentage points and sign ratios of 0.997 to 1.009, as before.

The model's list of the buffer's ports includes UP and DN, and the feed-forward devices take no role in its groups. On commit e2c666d the same command gives error_pp 0.0011 percentage points and sign ratios of 0.997 to 1.009.
