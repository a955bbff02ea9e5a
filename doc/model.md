# Error and noise model

The model writes brimatch's mismatch, its charge per cycle and its output noise as device-level equations in Python (model/). At each corner the model bench (`python3 -m model.bench`, the bench "model" of signoff/brimatch.toml) simulates the whole circuit over the output range, then every device of the leaf cells alone at the node voltages it found, and feeds their operating points to the equations. It holds the model to the circuit's own signed mismatch over 0.5 to 2.5 V.

## Mismatch

The matching loop holds the replica source at the replica sink's current I_R. The main cells differ from their replicas by their widths (k_p and k_n, main over replica, read from the cell netlists) and by their drain voltages:

    Iup = k_p (I_R + g_ds,p (V_PR - V_P))
    Idn = k_n (I_R - g_ds,n (V_NR - V_N))
    eps = (Iup - Idn) / I,   I = (Iup + Idn) / 2

    V_PR - V_P = (V_REP - V_OUT) + (drop_RSP - drop_SU)
    V_NR - V_N = (V_REP - V_OUT) - (drop_RSN - drop_SD)

With matched cells this is eps = +(g_ds,p + g_ds,n) / I (V_REP - V_OUT), so REP above OUT gives more up current. The drops are the V_DS of the steering and replica switches.

The OTA sets V_REP - V_OUT = (V_INM - V_OUT) + v_d - V_os,bench, where V_INM - V_OUT is what the floor and ceiling leave across the sense resistor and V_os,bench is an offset that a bench puts in series with SENSE. v_d is the input difference at which the OTA's output current is zero. Each mirror passes its input current in its width ratio k plus its g_ds times its drain voltage difference, so with v_d = 0

    I_out,0 = k_13 (I_1 + I_12) + g_13 (V_A - V_PGATE) - k_14 (I_3 + I_9) - g_14 (V_PGATE - V_B)
    v_d = -I_out,0 / G_m,   G_m = (k_13 (g_m1 + k_12 g_m4) + k_14 (g_m3 + k_9 g_m2)) / 2

Pairs 1 and 2 (NMOS) and 3 and 4 (PMOS) split their tails with the g_ds of their drain voltage difference, and mirrors 8-9 and 11-12 fold C into B and D into A. The g_13 and g_14 terms give the term V_PGATE / A_OTA of v_d, with A_OTA = G_m / (g_13 + g_14). The rest of v_d is the systematic offset V_os,sys.

## Charge

model/charge.py gives the charge that one reference cycle delivers into the loop filter:

    delivered_charge(parameters, phase, previous_phase=0.0) -> coulombs

phase is the phase error in seconds (REF ahead is positive), and previous_phase that of the cycle before, which itself follows steady zero-error cycles. `load_parameters(path)` reads a corner's parameter set from the JSON file that the model bench writes, so long records (`charge_record(parameters, phases)`) run without a simulator.

For phase > 0, UP is on for phase + t_r + delta_up and DN for t_r + delta_dn, where t_r is the phase detector's reset overlap and delta_up, delta_dn the drivers' widening of the current pulses. While UP alone is on, the sink still draws from IDLE and the source charges OUT, so e = V_IDLE - V_OUT falls at I_dn / C_IDLE + I_up / C_OUT. Each node that its switch joins to OUT moves C e into OUT:

    Q_OUT = Iup (phase + t_r + delta_up) - Idn (t_r + delta_dn) + C_P e(0) + C_N e(phase)
    Q = Q_OUT C_OUT / (C_OUT + C_NODE)

OUT's own capacitance C_NODE (switch drains, the buffer and OTA inputs, wires, and the pump bench's join and hold switches) keeps its share of the charge, and only the rest reaches the loop filter's shunt C_OUT. The IDLE drive of OUT's rise uses C_OUT + C_NODE.

The idle buffer restores e with its G_m up to its current limit, de/dt = -drive - min(G_m |e|, I_max) sign(e) / C_IDLE. Whatever is left at the next cycle's start is the history term. For phase < 0 the roles of P and N swap. A switch takes its turn-on edge where its gate passes its node's voltage by its threshold, and a break before make passes the cell's charge to the switch that closes next.

| Parameter | Symbol | From |
|---|---|---|
| source_current, sink_current | Iup, Idn | the mismatch equations at 1.5 V |
| reset_width | t_r | UP and DN widths of benches/pfd.spice, REF and DIV together |
| up_width_offset, down_width_offset | delta_up, delta_dn | switch_drivers behind the phase detector, loaded by the switch gates |
| source_node_capacitance, sink_node_capacitance | C_P, C_N | cells, padding, switch junctions and overlaps, extracted wires, capacitance to OUT left out |
| idle_capacitance | C_IDLE | idle_buffer's MIM units alone |
| idle_offset | V_IDLE - V_OUT at rest | the whole circuit at 1.5 V |
| idle_transconductance, idle_current_limit | G_m, I_max | idle_buffer's pairs and mirrors |
| output_capacitance | C_OUT | the loop filter's shunt, benches/loop_filter.spice |
| output_node_capacitance | C_NODE | .ac of the whole circuit at rest with the pump bench's join and hold switches, at the parameters' OUT voltage |

The model bench writes one parameter set at each of OUT = 0.5, 1.5 and 2.5 V (charge_parameters_0.5.json, charge_parameters_1.5.json, charge_parameters_2.5.json). The currents, IDLE's offset, the buffer's G_m and current limit, C_P, C_N, C_NODE and the switch thresholds of the timing run are taken at that voltage. t_r and the capacitors of the loop filter and IDLE do not depend on it.

## Noise

Each device's drain current noise is PSP's own at its operating point, S_id = sid + sfl / f, at f = 1 MHz. The main source and main sink reach OUT directly. The matching loop is solved as three nodes (PGATE, the Miller node, REP) with G_m, the output conductance and C_PGATE at PGATE, Rz and Cc to REP, and the replica cells' g_m, g_ds and C_REP at REP. A current i at REP reaches OUT as T i, with T = -g_m,p,main v_PGATE per unit injected. The replica cells reach OUT through T, VBN as g_m,n (1 - T) after its RC filter, and the OTA's devices, Rz and the sense resistor through the loop as well.

## Bench

| Step | Run | Gives |
|---|---|---|
| whole circuit | .dc of OUT 0.5 to 2.5 V in 10 mV steps, both currents on and each alone, SENSE at REP and 10 mV above it | the circuit's eps, every node voltage that a device below needs |
| devices alone | each MOS device of pump_core, match_ota, idle_buffer and the VBN reference diode, its nets driven from the sweep | I_D, g_m, g_ds, V_TH, V_DSAT, sid, sfl and the capacitances at every point |
| passives alone | .op and .ac of the sense and VBN filters, Rz, Cc, C_IDLE and the loop filter's shunt | R and C at the corner |
| timing | benches/pfd.spice and switch_drivers, two cycles, once for each charge voltage | t_r, delta_up, delta_dn |
| OUT node | .ac at 1 MHz of the whole circuit at rest, OUT at 0.5, 1.5 and 2.5 V, with the pump bench's join and hold switches copied from benches/pump.sp | C_NODE |
| noise | .noise of the whole circuit at 1.5 V | the circuit's output noise, for comparison |

Devices are found by what they connect to, since the extraction renumbers them: P is the drain net of the PGATE devices that a PMOS switch on SU_B joins to OUT, PR the one that the always-on PMOS switch joins to REP, and N and NR follow the same way. A device that fits no role stops the bench. PSP reports its terminal currents and capacitances for the terminal that acts as drain, so each cell's current is the drain current I_DE (channel, junction and avalanche), and each capacitance is taken at the terminal that the node voltages say it is.

Besides its figures, the bench prints the fingers and width of each current cell group as it read them, and the width ratios k_p and k_n (source_width_ratio, sink_width_ratio). It exits non-zero when a run fails or an output is missing, and writes in its run folder model_table.tsv (both curves and the noise against V_OUT), the three charge parameter files and noise_contributions.tsv. A run took 54 to 56 s of wall time at each corner, one ngspice run at a time on one thread, with a Monte Carlo run and the pump bench sharing the machine.

noise_contributions.tsv gives the model's output noise at 1 MHz and 1.5 V by group, in A/rtHz, each group's sources added in power, and their total.

| Group | Sources |
|---|---|
| main_sink, main_source | the main cells, straight to OUT |
| replica_sink, replica_source | the replica cells, through the matching loop |
| vbn | the VBN reference diode and its filter resistor, after the filter |
| ota | match_ota's devices |
| sense_resistors | the sense resistor, after the sense filter |
| others | Rz |

## Results

The figures are `signoff sim signoff/brimatch.toml model --corner CORNER` on commit a9ffc3b, the model against the whole circuit with pump_core and match_ota extracted. The circuit's figures in the same table come from the bench's own runs.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| largest model - circuit mismatch over 0.5 to 2.5 V, error_pp (percentage points) | at most 0.5 | 0.0013 | 0.0021 | 0.0017 |
| model's worst mismatch over the range, worst_pct (%) | at most 3 | 0.0082 | 0.0058 | 0.0218 |
| circuit's worst mismatch, signed (%) | | +0.0093 | +0.0067 | +0.0235 |
| model's mismatch at 1.5 V, signed (%) | | +0.0053 | +0.0037 | +0.0083 |
| circuit's mismatch at 1.5 V, signed (%) | | +0.0061 | +0.0044 | +0.0076 |
| change of mismatch for SENSE 10 mV above REP, model / circuit (percentage points) | | -0.0292 / -0.0291 | -0.0286 / -0.0285 | -0.0274 / -0.0274 |
| model's change over the circuit's, sign_ratio | 0.8 to 1.2 | 1.002 | 1.003 | 1.001 |
| the same point by point, least and largest, sign_ratio_least and sign_ratio_largest, on commit a6abd1b | at least 0.8, at most 1.2 | 0.997, 1.009 | 0.994, 1.009 | 0.999, 1.005 |
| largest model - circuit V_REP - V_OUT (mV) | | 0.29 | 0.56 | 0.35 |
| output noise at 1 MHz, 1.5 V, model (pA/rtHz) | | 7.46 | 6.94 | 7.94 |
| output noise at 1 MHz, 1.5 V, circuit .noise (pA/rtHz) | | 7.39 | 6.87 | 7.88 |
| loop gain at 1 MHz, model | | 4.0 | 4.1 | 3.6 |
| loop crossover, model (MHz) | | 4.5 | 5.4 | 3.8 |
| C_P, C_N (fF) | | 165.7, 146.1 | 171.9, 145.2 | 160.5, 146.9 |
| C_NODE at 1.5 V (fF) | | 665 | 643 | 696 |
| INL over +-5 ns at 1.5 V, model (% of full scale) | | 0.068 | 0.073 | 0.063 |
| full scale at +5 ns, model (fC) | | 499.8 | 500.2 | 498.4 |
| history, +5 ns after +5 ns against after -5 ns, model (fC) | | -3.02 | -2.67 | -3.83 |

Both put the worst mismatch at the same output voltage, 0.67 V at tt and 0.5 V at the other two corners. The model's noise stays within 7.41 to 7.50 pA/rtHz over the range at tt (6.90 to 7.03 at slow_cold, 7.89 to 7.99 at fast_hot). At tt and 1.5 V the groups give 3.51 (main sink), 3.73 (main source), 3.63 (replica sink), 3.86 (replica source), 0.13 (VBN), 1.04 (OTA), 0.19 (sense resistors) and 0.37 pA/rtHz (Rz), since the loop gain of about 4 at 1 MHz cancels most of VBN.

The bench also prints the ratio of the wall time of the ngspice run of the whole circuit with both currents on (two sweeps of 201 points) to one evaluation of the mismatch equations over the same points.

## Charge against the pump bench

We compare the model at tt and 1.5 V with the pump bench, `signoff sim signoff/brimatch.toml pump --corner tt` on commit 4507bd5 with probe lines added to the deck, pump_core and match_ota extracted, its figures taken by benches/pump_post.py from its pump.dat. The bench gives a full scale of 495.66 fC, an INL of 0.102% of full scale, slopes of 99.44 (negative side) and 99.12 fC/ns (positive side), and a history term (+5 ns after +5 ns less +5 ns after -5 ns) of +1.29 fC. The aim is the model within 0.5% of the bench's full scale at -5, +1 and +5 ns, and the history term with the bench's sign and within 1 fC.

| Attempt | -5 ns (fC) | +1 ns (fC) | +5 ns (fC) | history (fC) |
|---|---|---|---|---|
| bench | -497.29 | 99.26 | 495.66 | +1.29 |
| model before the attempts | -506.21 (-1.80%) | 101.22 (+0.40%) | 506.82 (+2.25%) | -3.07 |
| 1, C_NODE keeps its share | -499.17 (-0.38%) | 99.81 (+0.11%) | 499.78 (+0.83%) | -3.02 |
| 2, IDLE's lag behind the ramp, evaluated only | | | about -0.4 from attempt 1 | |
| 3, break excursions into PGATE and VBN, estimated only | | | under 0.1 | |

The percentages are model less bench, in % of the bench's full scale.

- Attempt 1. The whole circuit at rest carries 106 fF at OUT, and the pump bench's join and hold switches bring it to 665 fF at 1.5 V. Each cycle's charge divides between this and the 47.07 pF shunt, so 1.4% of it never reaches the ammeter. The term takes the model to within 0.5% at -5 and +1 ns. At +5 ns it stays 4.1 fC (0.83%) high, and the history term keeps the wrong sign.
- Attempt 2. The bench's IDLE - OUT ramps at nearly the full drive during the +5 ns pulse, and reaches -34.2 mV when DN turns on. The model's buffer, with its G_m acting at once, reaches -31.1 mV. With the bench's value C_N e would deliver 0.44 fC less at +5 ns, and C_P e 0.49 fC less in magnitude at -5 ns. This is a tenth of the gap, so we did not put a buffer delay into the equations.
- Attempt 3. The break-before-make excursions of P (about 130 mV) and N (about 100 mV) reach PGATE and VBN through the cells' gate-drain overlap, about 1 mV at PGATE, but they return as soon as the next switch closes, within 100 ps. They move well under 0.1 fC a cycle, far from the 1% slope that the model still lacks.

So the model still misses about 1% of the slope on both sides (100.1 against 99.1 to 99.4 fC/ns) and the sign of the history term. The bench's cycle after a +5 ns cycle starts with IDLE 4 mV further below OUT and still delivers 1.3 fC more than after a -5 ns cycle, so a term with a memory of one cycle or more and the opposite sign to IDLE's residue is missing. We have not found it. The charge figures of the model are therefore not a substitute for the pump bench.

The model's C_P and C_N count what moves charge when a node goes from IDLE's voltage to OUT's. They are not the core_caps bench's C_P and C_N, which count the closed switch's channel as seen at OUT.

The mismatch and spread benches print the same signed mismatch, (Iup - Idn) / I. Before commit 3a530a2 they read OUT's current with both on as -i(vout) and so printed its negative, and the signed spread figures of earlier Monte Carlo runs carry that sign.

## Fault

The fault replica_sink_short_model plants tests/faults/replica_sink_short.patch (a replica sink unit strapped to N, so nine main units against seven) and expects the row model_worst to fail. The model reads the widths from the extracted netlist. In a copy of the tree at commit df06841 with the patch and `make netlists layout`, `signoff sim signoff/brimatch.toml model --corner tt` printed worst_pct = 24.98 against the limit of 3%, with the circuit at 24.98% as well. In `signoff run signoff/brimatch.toml` on commit 25defd7 (run P of the datasheet) the fault was caught by model_worst at all three corners, with 24.974 to 24.976%.

A replica PMOS switch of half the width does not serve as this fault. The source's g_ds is 0.24 to 0.47 uS at fast_hot, and even twice the whole drop of XRSP (0.94 V at 0.5 V, where the switch acts as a cascode) moves eps by at most 0.23%.

## Export

`make export` reads the model bench's run folders of the last `signoff run signoff/brimatch.toml` (build/signoff/brimatch/spec/model/CORNER, or MODEL_RUNS) and writes, for each corner of the limits file, into build/export:

| File | Contents |
|---|---|
| brimatch_mismatch_CORNER.tsv | vout_v (0.50 to 2.50 in 10 mV steps), mismatch_pct (eps in %, signed as (Iup - Idn) / I), noise_pa_rthz (output noise at 1 MHz, both currents on) |
| brimatch_charge_CORNER_VOUT.json | the charge parameters at OUT = VOUT, written as 0.5, 1.5 and 2.5, in SI units |

It fails when a corner's run, a column, a voltage step or a charge voltage is missing. `model.export.parameters_path(folder, corner, output_voltage)` names a parameter file, and refuses a voltage other than 0.5, 1.5 and 2.5 V. `make records-model` runs the model bench at the three corners in one `signoff sim` call and exports from its folders into build/records/export, which the records in doc/linearity.md and doc/folding.md read. A synthesizer model takes the mismatch at a voltage with `model.export.mismatch_at(output_voltage, corner)`, which returns eps as a fraction, interpolated linearly, and raises ExportError for a voltage outside 0.5 to 2.5 V or a corner that was not exported.
