# KAPSI output stage layout

## 1. What is drawn

`layout/kapsi_stage.py` draws kapsi_stage (the sink and source mirrors, the 1:1 copy, the three
op-amps with their Miller capacitors, and the discharge gate) with the kit's SG13_dev PCells in
KLayout. `make layout` writes `build/layout/kapsi_stage.gds`, which is not committed, and prints
each source strap's drop. The script reads every device's nets and size from the cells' SPICE
files. The hand-written part of the script says where each device goes: which row it sits in,
and in what order.

![kapsi_stage layout](kapsi_stage_layout.png)

The picture above comes from `make layout-png` (`tools/plot_layout.py`). The drawing is one
column of device rows, NMOS below and PMOS above, 354 um x 474 um. The rows run, from the
bottom up:

1. the N array;
2. the op-amp NMOS;
3. the small NMOS (switches, cascodes, parking replica devices, and the discharge gate's NMOS
   at the row's right end);
4. the small PMOS, with the discharge gate's PMOS at the right end;
5. the op-amp PMOS;
6. the P array.

The three Miller capacitors (66 um x 66 um MIM each) stand beside the P rows. The discharge
gate sits at the right end of the two middle rows, which is where the el spine runs. The el
pin is labelled on that spine, between those two rows.

Routing works the same way in every row:
- Each row has a channel below it, where every source and drain net of the row has its own
  Metal2 track.
- Each row has a channel above it for its gate nets.
- A device's strip or gate bar reaches its net's track on Metal1 and drops a Via1 there.
- A net that lies in more than one channel has a vertical Metal3 spine in the field on the
  right, with a Via2 on each of its tracks. So does every port.
- The capacitors' plates reach their spines on Metal4.
- Every port is labelled on its Metal3 spine in the top cell.
- Substrate ties (p+) and well ties (n+) run along each row. The first PMOS row also has ties
  inside it (LU.a).
- One thick-oxide region covers all the rows, and one n-well covers all the PMOS rows.

## 2. Matched arrays

Each array is 3 rows of 10 units, with one dummy unit at each row's end. The rows stand apart,
with their channels between them, so every unit sees the same space above and below it, and
the outer rows need no row of dummies. The units are placed in pairs about the middle of the
centre row, as shown below. The placement is not common-centroid for the ratios that set the
balance (design review R18): the reference sits half a pitch from the array's centre, the
low-range group's centroid 0.8 pitch from it, and P_11 three pitches from P_ref, so no ratio
pair shares a centroid. A placement in which they do is still to be drawn.

- R (reference) and P (parking replica) sit at the centre.
- H (the 15 full-range units) and L (the 5 low-range units) sit in pairs about the centre. The
  one unpaired H faces the one unpaired L.
- K (the 7 charge-return units) fills the remaining symmetric places. The two that serve both
  ranges face each other.
- The last place holds a dummy (D) in the N array and the 1:1 copy P_11 in the P array.

    H K H L H H L H K H
    K H K H R P L D H K        (P array: D is P_11)
    H K H L H H L H K H

Dummies have every terminal on the rail: vss for NMOS, vdd for PMOS. LVS drops them as shorted
dummies.

Each op-amp's input pair is drawn as A B B A in one row: the two halves of one input, then the
two of the other. The kapsi_opamp_n pair devices (30 um x 7 um) are folded into 3 fingers of
10 um, and the wide cascodes into fingers. LVS merges the fingers, and the schematic gives the
total width.

## 3. Source straps (design review R10)

The reference, replica, copy and output units each have their own source strap. A strap is a
wide Metal2 track in the array's lower channels plus its own Metal3 spine. The straps of one
rail meet at one point: a Metal4 bar across their spines. In the spine field, the rail's own
spine sits between its straps' spines. The units' 100 uA therefore never flows through the bar
segment that the reference's current uses.

How the drop of each strap is worked out:
- It is the worst path from a unit's source to the joining point.
- Each unit carries 5 uA at full scale.
- Wire: 103 mOhm per square on Metal2 to Metal4, and 20 Ohm a via cut. These are the kit's
  wcs extraction figures (the Magic extraction rules).
- The path counts the track's segments between units with the current that each one carries,
  then the Via2 array, the spine to the bar with the rows' currents entering along it, the
  Via3 array and the bar.
- Each unit's Metal1 strip and its three Via1 cuts to its strap are the same for every unit and
  the reference, so they are left out.

`make layout` stops without writing the GDS if any strap drops more than 0.1 mV. The table below
gives the drops that `make layout` printed for this layout at commit 7124077 (its log is
`build/layout/kapsi_stage.log`; the drops have not changed since the unit straps were widened).

| strap | units | current at full scale | width (track / spine) | worst drop |
|---|---|---|---|---|
| sn_ref  | N reference       |   5 uA | 2.4 um / 2 um  | 0.0456 mV |
| sn_rep  | N parking replica |   5 uA | 2.4 um / 2 um  | 0.0420 mV |
| sn_out  | 20 N output units | 100 uA | 14 um / 10 um  | 0.0832 mV |
| sp_ref  | P reference       |   5 uA | 2.4 um / 2 um  | 0.0351 mV |
| sp_rep  | P parking replica |   5 uA | 2.4 um / 2 um  | 0.0336 mV |
| sp_copy | P_11 (1:1 copy)   |   5 uA | 2.4 um / 2 um  | 0.0291 mV |
| sp_out  | 20 P output units | 100 uA | 14 um / 10 um  | 0.0718 mV |

At the architecture's 0.9 % per mV, the largest difference between a group and its reference
(0.083 − 0.046 = 0.037 mV on the sink side) is worth about 0.03 % of full scale.

The extraction is C-only, so none of these drops reaches the simulations. They are bounded
here, from the drawn metal, instead.

## 4. Checks

`signoff run signoff/kapsi_stage.toml` runs the kit's checks and one row set on the stage
alone:
- DRC: the kit's KLayout deck, with no errors.
- LVS: Magic extraction and netgen, which match uniquely (108 devices after merging, 61 nets).
- C-only extraction.
- The stage_fs bench. It feeds the extracted stage the DAC's code-63 current (5 uA) through
  the DAC's output impedance (91 MOhm, 52 fF), and biases the op-amps from diodes of
  kapsi_bias's size.

In the clean-clone `.ci/run` of commit effeba1 it ended SIGNOFF PASS in 18 s. The stage_fs rows
(98 to 102 uA full range, 24.5 to 25.5 uA low range) read 100.31 to 100.49 uA (sink) and 100.33
to 100.51 uA (source), and 25.08 to 25.12 / 25.08 to 25.13 uA in the low range, over the five
corners; the planted layout fault was caught.

The channel's configuration (`signoff/kapsi.toml`) gives kapsi_stage its layout key with
`parasitics = "c"`. Every bench there therefore simulates the extracted stage, and the stage's
estimated wire loads and strap resistors are gone from the schematic. The figures are in the
README, each with its run.

## 5. Planted layout fault

`tests/faults/layout_dummy_gate.patch` ties the N array's dummy gates to vgn instead of the rail.
This is a slip that a drawer could make: the dummies then load the gate line and are no longer
shorted dummies. LVS catches it: the layout has 44 NMOS against the schematic's 43, and an
unmatched vgn.
