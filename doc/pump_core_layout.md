# pump_core layout

pump_core is drawn by one hand-written Magic script, layout/pump_core.tcl, from the kit's device generators. `make layout` runs it in batch and writes build/layout/pump_core.gds, which signoff/pump_core.toml checks (DRC, LVS, extraction and the capacitance row). `make layout-png` redraws doc/pump_core_layout.png from that GDS with layout/plot_layout.py. The picture is generated and is committed together with its generator.

![pump_core layout](pump_core_layout.png)

## Floorplan

The cell is 120.3 um wide and 89.2 um tall. From top to bottom it holds the source array, the source switches, the sink switches with the padding, and the sink array. Each block sits in its own tie ring.

```
  y (um)
  72.2   D B A A B B A A B D     source row 2   (sg13_hv_pmos, 4 fingers of 12 um a unit)
  57.7   D A B B A A B B A D     source row 1          n-well, n+ tie ring
  38.5   XSU   XSI  |  |  XRSP   source switches       n-well, n+ tie ring
  23.0   XCPAD XSD XSN | | XRSN  sink switches         p+ tie ring
   9.5   D B A A B B A A B D     sink row 2     (sg13_hv_nmos, 2 fingers of 7 um a unit)
   0.0   D A B B A A B B A D     sink row 1            p+ tie ring
             x = -12  -6  0  6
```

A is a main unit, B a replica unit and D a dummy. The vertical bars are the Metal3 trunks of P and PR (above) and N and NR (below).

## Matching

- Each array row is one multi-finger device, so every unit sits in the same continuous diffusion and neighbouring units share a source column.
- Main and replica units alternate as ABBAABBA over BAABBAAB. Both groups have their centroid at the centre of the array.
- A dummy unit closes each end of every row. Its gate, drain and source are tied to the rail, so LVS drops it, together with the schematic's XDN1, XDN2, XDP1 and XDP2.
- Three Metal2 bands (rail, main drain, replica drain) cross every unit of a row, and each drain column takes a via to its own band. Main and replica columns therefore see the same metal.
- The main and replica drains leave the arrays on Metal3 trunks mirrored about the centre line (x = -2.5 um and +2.5 um). The gate trunks run on the centre line.
- XSU and XSI sit side by side with XRSP in the same row and orientation. XSD, XSN and XRSN sit in the row below, each under its PMOS partner, and OUT, IDLE and REP are straight Metal3 straps between the two rows.

## Ties

- The sink array and the sink switch row each have a p+ substrate tie ring. No N+ area outside a well is more than 9.1 um from a tie, against the 20 um of LU.b.
- The source array and the source switch row each sit in one n-well with an n+ tie ring, tied to VDD.
- The rings use thin-oxide taps. Thick-oxide taps leave a ThickGateOx strip of 0.84 um along the top edge of the ring, below the 0.86 um minimum (TGO.f).

## Ports

Every port is labelled in the top cell, in the order of the schematic.

| Port | Layer | Label at (um) | Shape |
|---|---|---|---|
| VDD | Metal3 | (13.75, 30.75) | rail from the source array's ring to the XRSN gate |
| VSS | Metal3 | (10.75, 30.75) | rail from the sink array's ring to the XRSP gate |
| PGATE | Metal3 | (0, 81.7) | gate trunk, ends 2 um above the source ring |
| VBN | Metal3 | (0, -6.5) | gate trunk, ends 1.8 um below the sink ring |
| OUT | Metal3 | (-12, 30.75) | strap from XSD to XSU |
| IDLE | Metal3 | (-6, 30.75) | strap from XSN to XSI |
| REP | Metal3 | (6, 30.75) | strap from XRSN to XRSP |
| SU_B | Metal2 | (-12, 43.955) | gate strap of XSU |
| SI_B | Metal2 | (-6, 43.955) | gate strap of XSI |
| SD | Metal2 | (-12, 25.955) | gate strap of XSD |
| SI | Metal2 | (-6, 25.955) | gate strap of XSN |

## Padding on N

The core_caps bench holds three copies of the extracted core in the idle, UP-only and DN-only switch states, with OUT, IDLE and REP at 1.5 V and both gates biased from diode-connected units. C_P and C_N are the capacitance that UP or DN alone adds at OUT over the idle state, from a 100 kHz .ac. XCPAD is a 2 um wide gate on N whose length is the number at the top of the script.

With XCPAD at l = 6.8 um, from `signoff run signoff/pump_core.toml` on the extraction:

| Corner | C_P (fF) | C_N (fF) | C_P - C_N (fF) |
|---|---|---|---|
| tt | 157.55 | 160.80 | -3.26 |
| slow_cold | 153.21 | 150.25 | 2.96 |
| fast_hot | 167.59 | 164.27 | 3.32 |

The row asks for at most 3 fF and is not met. C_P rises by 6.4% from tt to fast_hot, while the padding's gate capacitance rises by 4%. A length of 6.42 um gives 0.04 fF at tt but 5.98 fF at slow_cold and 6.75 fF at fast_hot, so 6.8 um is the length with the least worst case. On the schematic, NMOS and PMOS drain junctions on N and a PMOS gate in inversion track the corners less well than the NMOS gate.

Note that a held switch counts its channel. The bench also measures a lone XSU and XSD, source tied to drain, on and off. Their channels are 82.6 fF and 20.0 fF at tt, so most of C_P is the channel of XSU. Without the channels the node capacitance of N (140.8 fF) exceeds that of P (74.9 fF).

To see which count sets the charge curve, the pump bench was run on the whole circuit with the extracted core, for the chosen padding and for the first cut's 2 um (`signoff sim signoff/brimatch.toml pump --corner X` on commit 950bb59, with the layout key of the next section added to that configuration). That commit held the first idle buffer and drivers, so its INL differs from later runs, which name their own commits (0.102% at tt in run P of the datasheet). The slopes are those of the negative and positive halves of the charge curve.

| XCPAD l | Corner | INL (% of full scale) | Slope, negative half (fC/ns) | Slope, positive half (fC/ns) |
|---|---|---|---|---|
| 6.8 um | tt | 0.067 | 99.655 | 99.468 |
| 6.8 um | slow_cold | 0.115 | 100.80 | 100.33 |
| 6.8 um | fast_hot | 0.212 | 98.410 | 98.832 |
| 2.0 um | tt | 0.029 | 99.785 | 99.760 |
| 2.0 um | slow_cold | 0.081 | 100.91 | 100.59 |
| 2.0 um | fast_hot | 0.243 | 98.542 | 99.143 |

The longer padding lowers the worst INL (0.212% against 0.243%, both at fast_hot) and raises it at tt and slow_cold. The sign of the slope difference changes between corners, so other terms than C_P and C_N set most of it. We keep 6.8 um.

## Whole circuit

The whole circuit simulates the extracted core once signoff/brimatch.toml holds

```
[[cell]]
name = "pump_core"
layout = "build/layout/pump_core.gds"
netlist = ""
```

The empty netlist removes the library's default (the xschem netlist) for this cell. With that key, `signoff sim signoff/brimatch.toml mismatch --corner tt` gave a worst mismatch of 0.191% over 0.5 to 2.5 V and 0.006% at 1.5 V, with 102.24 uA each way, on the first drawn core. The extraction renumbers the devices, so no bench probes a device of pump_core by name. The headroom bench reads V_DSAT and gm/ID from bench copies of one sink and one source unit whose terminals follow the circuit's nodes (commit 61d557a), and noise_post.py lists the noise contributions under the extraction's own device names.

## Verification

`signoff run signoff/pump_core.toml` gives zero DRC violations (KLayout deck, density and antenna rules not run) and an LVS match of 43 devices and 11 ports. The planted fault unit_to_replica (tests/faults/pump_core_unit_to_replica.patch) marks one main source unit as a replica, and LVS then finds 336 um of main source against 384 um.
