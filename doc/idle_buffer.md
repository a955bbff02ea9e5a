# Idle buffer

idle_buffer holds IDLE at OUT, so that the steering switches of pump_core hand the source and sink between two nodes at the same voltage. It is a single-stage OTA with complementary input pairs, cascoded mirrors into an eight-to-one push-pull output, a class AB boost that adds to the output mirrors once the error grows, and a feed-forward of UP and DN into the output mirrors, whose share the boost's rectifiers do not see. IDLE carries the 20 pF MIM hold capacitor, which sets the dominant pole. Its schematic, xschem/idle_buffer.sch, is drawn by hand from the kit's symbols, with every device labelled at its pins and the reason for its size beside it.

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

With both requests high, as in every reset overlap, or both low, neither unit acts, since the pump then takes nothing from IDLE. The amount is the ratio of a tail unit to the pump's unit and the output mirrors' ratio of eight, so it holds at every corner. The loop corrects the rest, and IDLE now moves by about 3 mV per ns of a lone pulse. UP and DN each drive 1.5 um of gate in the buffer's inverters and 3 um in its switches, beside the drivers' 3 um.

### Rectifier share of the feed-forward

The quarter copies of the boost read the feed-forward too. While UP alone is high, MA1 copies a quarter of MFN's 12.5 uA into X1, and while DN alone is high, MB2 copies a quarter of MFP's out of X2. That 3.1 uA is past the dead zones, so without a correction the boost would run for as long as the request lasts. Its positive loops multiply the output stage's transconductance, which puts the crossover among the poles of the mirror and cascode nodes, and they hold IDLE tens of millivolts off OUT.

- MFX1, a sink unit on NBIAS, takes 4.7 uA out of X1 while UP is high and DN low, through MSX1 and MSX2.
- MFX2, a source unit on PBIAS, gives 4.7 uA to X2 while DN is high and UP low, through MSX3 and MSX4.
- Otherwise each flows to its rail through its dump switches (MKX1 and MKX2 to VDD, MKX3 and MKX4 to VSS), as the feed-forward units do.

4.7 uA is the copies' quarter of a unit and half that again. In a lone request the copies carry two units where they carry one at rest, and their mismatch grows with them, so the leading rectifier stands off by 2.4 uA (X1) or 2.2 uA (X2) at tt in place of its resting dead zone. The other rectifier of each state is pushed off by the unit's quarter. The boost then sees only the error in every request state, and the small-signal loop is the class A one.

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
| rectifier share units | MFX1, MFX2 | 5.25/2.5 and 18/2.5 um | 3/8 of MFN and MFP, 4.7 uA |
| rectifier share switches | MSX1, MSX2, MKX1, MKX2 and MSX3, MSX4, MKX3, MKX4 | as the feed-forward switches | steered as MFN and MFP |

The buffer draws 153.2 uA at rest from VDD with OUT at 1.5 V (tt), 163.9 uA at 0.5 V and 169.2 uA at 2.5 V, against 149.1, 155.3 and 165.2 uA for the first cut on commit f6afe07. Both come from an .op of the whole circuit at tt with the buffer on its own supply, plain ngspice on each commit's netlists. The feed-forward units add two tail units, 25 uA, to these figures, and the rectifier share units two units of 4.7 uA. The whole circuit draws 2.045 mW at 40 MHz at tt in the pump bench of run T.

## Results

All figures come from the whole circuit with pump_core and match_ota extracted and the other cells from their schematics. The buffer bench's figures are from run B, `signoff sim signoff/brimatch.toml buffer --corner CORNER -j 1` on commit 241b71d. The others are from run T, the same command for the pump, charge, acquisition, clamp, start-up, recovery and drivers benches on commit 72571cd, whose cells are those of run B.

### Loop gain in each request state

The buffer bench breaks the loop at FB and runs the loop gain with UP and DN both high, both low, UP alone and DN alone, at OUT = 0.5, 1.0, 1.5, 2.0 and 2.5 V. The table gives the least margin over the five voltages and the range of the crossover. The row buffer_phase_margin holds every state, and buffer_margin_lone holds the two lone states on runs of their own.

| Request state | tt | slow_cold | fast_hot |
|---|---|---|---|
| both high | 76.96 (13.6 to 16.8) | 77.72 (14.0 to 17.7) | 73.29 (12.1 to 14.9) |
| both low | 77.35 (13.5 to 16.4) | 77.93 (13.9 to 17.5) | 73.85 (11.9 to 14.7) |
| UP alone | 79.23 (13.6 to 16.9) | 79.74 (14.0 to 17.9) | 77.07 (12.2 to 15.2) |
| DN alone | 78.41 (13.7 to 16.7) | 79.03 (14.1 to 17.7) | 75.11 (12.2 to 14.9) |

The margin is in degrees, with the crossover in MHz in brackets. The limit is 55 degrees. With a lone request the closed copy holds IDLE within 4.6 mV of OUT, at any of the five voltages and the three corners.

### Other rows

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| \|IDLE - OUT\| at rest, worst of 0.5, 1.5 and 2.5 V (mV) | at most 1.5 | 0.79 | 0.59 | 1.32 |
| source current, IDLE 50 mV below OUT, least (uA) | at least 200 | 251.8 | 256.7 | 217.8 |
| sink current, IDLE 50 mV above OUT, least (uA) | at least 200 | 364.1 | 344.8 | 360.8 |
| broken copy's IDLE against the closed copy's, every state (mV) | at most 1 | 1.3e-6 | 1.2e-6 | 1.4e-6 |
| largest \|IDLE - OUT\| through ten 20 ns pulses, 0.5 and 2.5 V (mV) | at most 50 | 25.0, 27.8 | 21.1, 25.2 | 26.3, 33.5 |
| first zero-error charge less the steady one, 0.5 and 2.5 V (fC) | at most 2.5 | 0.26, 0.62 | 0.31, 0.87 | 0.54, 0.96 |
| charge history at 0.5, 1.5 and 2.5 V (fC) | at most 2.5 | 0.13, 0.75, 0.51 | 0.11, 0.66, 0.80 | 0.43, 0.47, 0.01 |
| slope kink at 0.5, 1.5 and 2.5 V (%) | at most 1 | 0.47, 0.32, 0.09 | 0.41, 0.21, 0.09 | 0.59, 0.48, 0.21 |
| IDLE step through a +5 ns and a -5 ns pulse at 1.5 V (mV) | | -18.8, +13.7 | -16.6, +12.9 | -23.4, +14.9 |
| largest source current after OUT falls from the top rail (uA) | at most 200 | 136.4 | 116.4 | 135.5 |

Every row is met. Through the acquisition bench's runs of 20 ns pulses, IDLE leaves OUT at the start of each pulse by 20 to 33 mV while the loop catches up with the pump's ramp, and returns to it within the pulse. The boost stays off with a lone request, so nothing holds IDLE away from OUT for the rest of the pulse.

## Model

The model reads the buffer through `netlist.buffer_groups`, which finds the pairs, the tails and each mirror device under its cascode, with the roles of the matching OTA's groups. Its transconductance is the class A one, and its current limit (`mismatch.ota_current_limit`) the class A bound of eight times the tails, which the boost exceeds.

The model's list of the buffer's ports includes UP and DN, and the feed-forward and rectifier share devices take no role in its groups. In run T the model bench at tt gives error_pp 0.0011 percentage points and sign ratios of 0.997 to 1.009.
