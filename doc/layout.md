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
column of device rows, NMOS below and PMOS above, 377 um x 491 um. The rows run, from the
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

Each array is 3 rows of 11 places, with one dummy unit at each row's end (design review R18).
The maps below show the arrays as they stand, top row first. Columns run from -5 to 5 and rows
from -1 to 1 about the centre place (0, 0).

    N array                                     P array
    D H K H H L L K H K D                       D H K H H L L P H K K
    H H H L K R P H H H H                       H H H L K C R H H H H
    D K H K H L L H K H D                       D K H K H L L H K H D

- R: the mirror's reference. N_ref sits at the N array's centre; P_ref sits beside P_11, at
  (1, 0).
- C: the 1:1 copy P_11, at the P array's centre.
- P: the parking replica. N_rep sits beside N_ref at (1, 0); P_rep sits at (2, 1), diagonally
  beside P_ref.
- L: the 5 low-range units, at (0, 1), (1, 1), (0, -1), (1, -1) and (-2, 0). Their centroid is
  (0, 0).
- H: the 15 further full-range units. Three sit at (-1, 1), (-1, -1) and (2, 0), and the other
  twelve in six pairs that are point-symmetric about the centre. Their centroid is (0, 0), so
  the 20 units of the full range (L and H) also centre on (0, 0).
- K: the 7 charge-return units, which set no ratio. The two that serve both ranges are a pair
  that is point-symmetric about the centre.
- D: a dummy unit.

The channel's charge balance is I_anod / I_cath = (P_out · N_ref) / (P_11 · N_out), so P_ref
cancels from it. Each output group therefore shares its centroid with N_ref on the sink side
and with P_11 on the source side. P_ref, which sets the source's full scale alone, sits one
pitch from the output groups, and each replica sits one pitch from its reference in each axis.

The rows stand apart, with their channels between them, so the outer rows need no row of
dummies. All three rows of an array get the same channels: a track for every net of the array,
and each row uses its own. So the rows stand at one pitch, and every unit sees the same space
above and below it.

`make layout` reads each unit's gate centre from its placed instance and prints each pair's
centroid offset, in um and in the array's pitches (the column and row spacing of the placed
units). It writes no GDS if a balance pair is more than 0.1 pitch off in either axis, or if a
full-scale or replica pair is more than 1 pitch off. The names in the table are short:
- N5 and N20 are the low-range 5 and the full-range 20 of the N array; P5 and P20 are the same
  groups of the P array.
- A balance pair sets the charge balance; a full-scale pair sets the source's full scale alone.

These are the offsets that `make layout` printed on 83bcc4f:

    matched arrays: each group's centroid from its reference's, as placed (x along the rows, y across them)
      N array pitch: 22.72 um in x, 42.10 um in y
      P array pitch: 13.42 um in x, 45.70 um in y
      pair         sets       bound      x um     y um   x pitch  y pitch
      N5/N_ref     balance      0.1     0.000    0.000     0.000    0.000
      N20/N_ref    balance      0.1     0.000    0.000     0.000    0.000
      P5/P_11      balance      0.1     0.000    0.000     0.000    0.000
      P20/P_11     balance      0.1     0.000    0.000     0.000    0.000
      P5/P_ref     full scale   1.0   -13.420    0.000    -1.000    0.000
      P20/P_ref    full scale   1.0   -13.420    0.000    -1.000    0.000
      N_rep/N_ref  replica      1.0    22.720    0.000     1.000    0.000
      P_rep/P_ref  replica      1.0    13.420   45.700     1.000    1.000

`tests/test_layout.py` swaps an L and the K beside it in a copy of the script. That moves the
low-range group 0.2 pitch from N_ref, and the copy is refused with "centroid offset beyond its
bound: N5/N_ref" and no GDS.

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
gives the drops that `make layout` printed for this layout on 83bcc4f (its log is
`build/layout/kapsi_stage.log`).

| strap | units | current at full scale | width (track / spine) | worst drop |
|---|---|---|---|---|
| sn_ref  | N reference       |   5 uA | 2.4 um / 2 um  | 0.0457 mV |
| sn_rep  | N parking replica |   5 uA | 2.4 um / 2 um  | 0.0421 mV |
| sn_out  | 20 N output units | 100 uA | 14 um / 10 um  | 0.0700 mV |
| sp_ref  | P reference       |   5 uA | 2.4 um / 2 um  | 0.0333 mV |
| sp_rep  | P parking replica |   5 uA | 2.4 um / 2 um  | 0.0332 mV |
| sp_copy | P_11 (1:1 copy)   |   5 uA | 2.4 um / 2 um  | 0.0360 mV |
| sp_out  | 20 P output units | 100 uA | 14 um / 10 um  | 0.0590 mV |

At the architecture's 0.9 % per mV, the largest difference between a group and its reference
(0.0590 − 0.0333 = 0.026 mV, sp_out against sp_ref; 0.024 mV on the sink side) is worth about
0.02 % of full scale.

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

In a hand run on 83bcc4f, the placement of section 2, it ended SIGNOFF PASS in 20 s. DRC found
no violation, and LVS matched 154 devices and 21 ports. The stage_fs rows (98 to 102 uA full
range, 24.5 to 25.5 uA low range) read, over the five corners:
- full range: 100.31 to 100.49 uA (sink) and 100.33 to 100.51 uA (source);
- low range: 25.079 to 25.123 uA (sink) and 25.085 to 25.126 uA (source).

The planted layout fault was caught.

The channel's configuration (`signoff/kapsi.toml`) gives kapsi_stage its layout key with
`parasitics = "c"`. Every bench there therefore simulates the extracted stage, and the stage's
estimated wire loads and strap resistors are gone from the schematic. The figures are in the
README, each with its run.

## 5. Planted layout fault

`tests/faults/layout_dummy_gate.patch` ties the N array's dummy gates to vgn instead of the rail.
This is a slip that a drawer could make: the dummies then load the gate line and are no longer
shorted dummies. LVS catches it: the layout has 44 NMOS against the schematic's 43, and an
unmatched vgn.
