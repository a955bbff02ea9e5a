# match_ota layout

match_ota is drawn by one hand-written Magic script, layout/match_ota.tcl, from the kit's device generators. `make layout` runs it in batch, then layout/mark_resistors.py adds the resistor layers that Magic leaves out, and the result is build/layout/match_ota.gds. signoff/match_ota.toml checks that GDS (DRC, LVS, extraction and the sense time constant row). `make layout-png` redraws doc/match_ota_layout.png with layout/plot_layout.py. The picture shows wells, diffusion, poly, Metal1 to Metal3 and their vias, so the two MIM columns on the right (Metal5, MIM and TopMetal1) appear as an empty area.

![match_ota layout](match_ota_layout.png)

## Floorplan

The cell is 165.1 um wide and 247.7 um tall. The transistors and resistors stand in one stack, with every transistor row starting at x = 3 um. The trunk corridor lies to their left and the two MIM columns lie to their right.

```
  y (um)
  241   XMGH                      n-well on VH
  224   XMFH                      n-well on INM
  211   XBP                       n-well on VDD
  193   D a p p a c b D           PMOS mirrors, n-well on VDD     | sense  | Miller |
  167   D T T D                   PMOS tail XM6, n-well on VDD    | column | column |
  144   D A B B A D               PMOS pair, n-well on TP         | XCS1   | XCC1   |
  122   XMGL                      p+ ring                         |  to    |  to    |
  108   XMFL                      p+ ring                         | XCS5   | XCC6   |
   98   XBN                       p+ ring                         | x = 79 | x = 113|
   87   D b q q b d a D           NMOS mirrors, p+ ring
   71   D T D                     NMOS tail XM5, p+ ring
   56   D A B B A D               NMOS pair, p+ ring
   21   XRZ | XRS1-8 | XRL1-11 | XRH11, XRH1-10     resistor arrays in guard rings
        x = -37 to -3: Metal3 trunks, one a net
```

In the NMOS pair A is XM1 and B is XM2, and in the PMOS pair A is XM3 and B is XM4. In the PMOS mirror row a is XM7, p is XM13a, c is XM8 and b is XM9. In the NMOS mirror row b is XM10, q is XM14a, d is XM11 and a is XM12. D is a dummy unit and T a tail unit.

Every net that leaves a block runs on its own vertical Metal3 trunk left of the stack. A block reaches its trunks on horizontal Metal2 at heights that no other line uses, so lines of different nets never cross on one metal. The MIM columns reach their trunks on Metal4, which nothing else uses, so their lines may cross the stack.

Each MOS row is one multi-finger device. Its drains and sources drop on Metal1 stubs to Metal2 bands below the device, one band a net, and each unit's gate strap rises to a gate band above it. The bands run left to the trunks.

## Matching

- Each input pair is one device of twelve fingers in six units of two, ordered DABBAD. Both devices of a pair have their centroid at the row's centre, and the dummies give the outer units the same neighbours as the inner ones.
- Each mirror row holds both of its mirrors side by side between dummies. The output devices interleave with the diodes they copy 1:1 (a p p a, b q q b). XM8 with its copy XM9, and XM11 with its copy XM12, sit beside them as one unit each.
- A dummy's gate, drain and source go to the row's source net, so LVS drops it. The schematic needs no dummies.
- The units of each resistor string stand side by side at a pitch of 0.98 um in one array with the kit's guard ring. Series links join neighbouring heads on Metal1, alternately at the top and the bottom.
- The MIM units stand in two columns, the five of XCS and the six of XCC, each drawn by the generator with its plates joined.
- All units are drawn at the schematic's sizes. Each MOS finger is the schematic's width over its finger count, halved where a unit needs two fingers (XM1 and XM2 as four fingers of 5 um, XM10 and XM14a as four of 3 um, XM11 and XM12 as two of 3 um). The rhigh units are 0.5 by 27.5 um and XRZ is 1 by 14 um, both with 'bar 0'.

## Ties

- Each NMOS row sits in its own p+ ring tied to VSS, and each resistor array in the kit's p+ guard ring tied to VSS. No N+ area outside a well is more than 6.45 um from a p+ tie, against the 20 um of LU.b. We measured this by hand with KLayout's region operations on the GDS, growing the ties until they covered every N+ area.
- Each PMOS row sits in its own n-well with an n+ ring. The ring and the well take the body of the row's devices: TP for the input pair, INM for the ceiling follower XMFH, VH for its diode XMGH and VDD for the others.
- The rings use thin-oxide taps, as in pump_core.

## Resistor layers

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0) and rppd without EXTBlock, so LVS would see plain poly. layout/mark_resistors.py copies the SalBlock (28/0) shapes of every cell whose name holds rhigh onto both layers, and of every cell whose name holds rppd onto EXTBlock. It fails when it finds no resistor cell or a resistor cell without SalBlock, and the Makefile then removes the GDS.

## Ports

Every port is labelled on its Metal3 trunk in the top cell, 0.5 um below the trunk's lowest tap, in the order of the schematic.

| Port | Layer | Label at (um) |
|---|---|---|
| VDD | Metal3 | (-4.6, 39.0) |
| VSS | Metal3 | (-3.0, 3.1) |
| INP | Metal3 | (-7.8, 58.7) |
| CC | Metal3 | (-12.6, 27.05) |
| OUT | Metal3 | (-9.4, 37.0) |
| PGATE | Metal3 | (-11.0, 29.25) |
| NBIAS | Metal3 | (-14.2, 74.9) |
| PBIAS | Metal3 | (-15.8, 174.1) |
| STB | Metal3 | (-17.4, 99.3) |
| STB_B | Metal3 | (-19.0, 212.5) |

## Sense time constant

The ota_filter bench holds three copies of the block alone at OUT = 0.5, 1.5 and 2.5 V, with INP and CC at the same level, the tails biased from diode-connected units at 12.5 uA and the bypass off. A diode-connected source unit at 12.5 uA holds PGATE at its level in the closed loop. OUT takes a 10 mV step up and back through 1 kOhm with 1 ns edges. The time constant is the time to 63.2% of each step at INM, and the row takes the least of the six.

| Corner | Least (us) | Greatest (us) | Netlist |
|---|---|---|---|
| tt | 4.99 | 5.00 | extracted |
| slow_cold | 7.94 | 7.95 | extracted |
| fast_hot | 2.64 | 2.70 | extracted |
| tt | 4.94 | 4.95 | schematic |

The row asks for at least 2 us and is met at every corner. The least value at fast_hot is at 0.5 V, where the floor follower leaks and the step at INM is 9.78 mV of 10. The extracted rows come from `signoff run signoff/match_ota.toml`, the schematic row from `signoff sim signoff/match_ota.toml ota_filter --corner tt --schematic`.

## Whole circuit

The whole circuit simulates the extracted block once signoff/brimatch.toml holds

```
[[cell]]
name = "match_ota"
layout = "build/layout/match_ota.gds"
netlist = ""
```

With that key added to a copy of the tree, `signoff sim signoff/brimatch.toml BENCH --corner tt` for the loop, mismatch, filters and clamp benches gives the figures below. The schematic's figures come from the same commands without the key. pump_core is extracted in both.

| Figure at tt | Extracted match_ota | Schematic match_ota |
|---|---|---|
| Loop phase margin, least over 0.5 to 2.5 V (deg) | 93.2 at 0.5 V | 94.3 at 0.5 V |
| Loop phase margin, greatest (deg) | 96.7 | 98.8 |
| Loop crossover at 1.5 V (MHz) | 4.53 | 4.50 |
| Worst mismatch over 0.5 to 2.5 V (%) | 0.0093 | 0.0090 |
| Mismatch at 1.5 V (%) | 0.0061 | 0.0059 |
| Sense filter time constant in place, filters bench (us) | 4.92 | 4.88 |
| Source current for OUT from 0 to 0.5 V, clamp bench (uA) | 95.4 to 98.4 | 95.4 to 98.4 |
| Source current above the range, greatest (uA) | 103.9 | 103.9 |
| INM minus OUT inside the range, clamp bench (mV) | -0.053 to 0.011 | -0.042 to 0.014 |

The wiring of the extracted block costs about 1 to 2 degrees of phase margin and moves the mismatch by less than 0.001 percentage points. The benches that probe the OTA read its INM net, which keeps its name in the extraction.

## Verification

`signoff run signoff/match_ota.toml` passes as a whole. It gives zero DRC violations (KLayout deck, density and antenna rules not run), an LVS match of 62 devices and 10 ports, 741.7 fF of extracted wiring capacitance and the sense time constant row above.
