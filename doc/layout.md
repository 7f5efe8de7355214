# Drawn leaves

## Column

One bit column (16 bitcells, precharge with keeper, footer and sense-restore) is drawn by a
Magic Tcl script, layout/column.tcl, with the kit's ordinary logic rules. `make layout` runs it
in batch and writes the GDS and the .mag views to build/layout. The script prints Magic's DRC
count and the areas, and it fails when Magic finds a DRC error. `make picture` draws the
picture below with KLayout's Python module.

![Column layout](column_layout.png)

### Floorplan

The bitcell is drawn once and placed 16 times, row 0 at the bottom next to the periphery and
row 15 at the top. Odd rows are mirrored, so each pair of neighbours shares one edge. The edge
that a pair shares holds either the RBL, WBLB, VDD and VSS contacts or the VS, WBL, VDD and VSS
contacts. Each shared contact is drawn whole in both cells, where the two copies coincide.
Every edge also holds a well tap and a substrate tap, the substrate tap on alternate sides of
the well from one edge to the next.

Inside the cell, every diffusion runs vertically. The pass gate and pull-down of one side share
a strip, the two pull-ups sit in the well in the middle, and the read stack runs from the VS
contact on one edge to the RBL contact on the other.

The precharge and keeper strip and the sense-restore sit right under row 0, so RBL is short
there. The footer is placed below them, at the end of VS. The restore's reset has an nfet
strip of its own beside the header and pull-up, from VSS to FOOT. The pull-down and the
always-on nfet under it share a second nfet strip, right of the FOOT line: Q at the bottom,
the pull-down's gate, the inner net down, the always-on gate of 1 um, and FOOT at the top. The
inverter that makes Q_B hangs from the Q line under the restore. The footer switch sits at the
diode's lower left, next to the inverter, so Q_B is short.

| Device | Cell | W/L (um) | Placed |
|---|---|---|---|
| MF, diode on VS | footer | 16/0.5 lvt, 4 fingers of 4 um | x = 2.65 to 6.06 um, under the restore; footer_finger in the script sets the fingers' width |
| MS, switch on Q_B | footer | 0.42/0.15 | lower left of the diode |
| MH, header on REV_B | sense_restore | 0.42/0.15 | strip at x = 2.3 um, well tap above it |
| MP, pull-up on RBL | sense_restore | 0.42/0.35 lvt | same strip, under the header |
| MNR, reset on REV_B | sense_restore | 0.42/0.15 | nfet strip at x = 3.8 um, on the header's gate |
| MN, pull-down on RBL | sense_restore | 0.42/0.15 | second nfet strip at x = 4.9 um, gate tied to RBL by poly at x = 5.4 um |
| MND, always-on under MN | sense_restore | 0.42/1 | same strip, gate tied to VDD by poly at x = 5.65 um |
| MIP and MIN, inverter on Q | sense_restore | 0.42/0.15 each | under the Q line, the pfet in the keeper's well |

FOOT runs on li from both nfet strips to the diode's middle source and from the switch to its
first source, and a met1 bar under the diode joins its three sources. VSS crosses under the
diode on the bar that holds its substrate tap. The inner nets q_b and foot are labelled in the
column (q_b on the li from the inverter to the switch's gate, foot on that met1 bar), so you
can probe them in the extracted column by the same names as in the schematic.

The periphery's well tap is butted to the header's source, and the reset strip's substrate tap
to the reset's source. The always-on gate takes VDD on li from the header's well tap, over both
strips. Q runs on met1 from the pull-up across the FOOT line to the pull-down's drain. The diode
keeps its substrate tap under its first source.

### Wires

The wordlines run across the whole cell on met1, so columns abut at a pitch of 6.43 um. PRE_B
and REV_B cross the column on met1 under row 0. The vertical tracks are on met2.

| Net | x (um) | Width (um) |
|---|---|---|
| VSS | 0.35 | 0.26 |
| WBL | 1.05 | 0.14 |
| VDD | 2.61 | 0.26 |
| VSS | 3.60 | 0.14 |
| WBLB | 4.04 | 0.14 |
| VS | 4.60 | 0.14 |
| RBL | 5.65 | 0.14 |

The bitline supply VDDB has a short met2 track of its own at x = 1.05 um under the array,
below the end of WBL, from the keeper's source to the precharge device's source, with its pin
on that track.

RBL lands straight on its contacts and has VS on its left and the next column's VSS track on
its right, never a write bitline. Every fF of wiring on RBL costs about 3 fJ a read, so the
signal tracks are at minimum width and RBL has the widest gaps.

The keeper device's length and the number of such devices in series are the first two
settings of the script (keeper_length and keeper_count). Each keeper device has its gate on
its own drain. The keeper's own well stops at x = 1.3 um, clear of the inverter's nfet and the
footer switch, so you can raise keeper_count to 3 and the column still draws clean.

### Checks

`signoff run signoff/leaves.toml` checks the column's DRC (the kit's KLayout deck and Magic's full rules,
latch-up spacing included), LVS against netlist/column.spice, and extraction with capacitance
only. Its one row holds both evaluated bitline levels of the sense bench at least 150 mV from
the restore's trip point at the typical, slow_cold and fast_hot corners. Its planted fault
leaves the footer's gate contacts out of the script and must fail LVS. The two precharge
faults of signoff/lisrf.toml change cells/precharge.sch and the script alike, so the drawn
column still matches and carries the fault into every bench.

In signoff/lisrf.toml the column has its layout key, so every bench that holds the column
simulates the extracted netlist. The column's own wire estimates (RBL, VS, WBL, WBLB) are set
to zero there by column_wire_scale in netlist/loads.spice. The wordline and clock wire
estimates stay, because those wires cross the array.

### Results

Every figure comes from the extracted column as drawn at commit e716acb, in the CI run on a fresh
clone of commit cba7dca, whose layout is the same. Areas are from the script, and wiring from the
extracted netlist of that run (build/signoff/lisrf/netlists/column.spice), where a net's figure
counts every capacitor that touches it. The sense margins at the three corners are from `signoff
run signoff/column.toml`, which ended in SIGNOFF PASS, and the rest from `signoff run
signoff/lisrf.toml` in the same run.

| Figure | Value |
|---|---|
| Bitcell area (pitch) | 10.93 um² (6.43 um by 1.70 um) |
| Column area (Magic's bounding box) | 232.83 um² (6.43 um by 36.21 um) |
| Wiring capacitance of the column | 90.5 fF |
| Wiring capacitance on RBL | 6.43 fF |
| Wiring capacitance on VS | 10.33 fF |
| Wiring capacitance on FOOT and Q_B | 2.61 fF and 0.58 fF |
| sense_margin, typical, slow_cold, fast_hot | 470, 380 and 583 mV |
| sense_margin_every_corner, worst of 30 samples | 282 mV at sf_hot, 299 mV at slow_cold |
| read_energy, typical | 68.3 fJ |
| read_access, slow_cold | 3.30 ns |
| noise_margin, fast_hot | 911 mV |

The footer's fingers grew from 2 um to 4 um, so the column is 2 um taller than with the footer
of 8/0.5 (34.21 um). Signoff's own area figure (233.63 um²) also counts the implant layers that
Magic adds to the GDS. The always-on nfet's strip added 0.26 fF to RBL, against 6.17 fF before.

The sense margin is smaller than with the restore before the cut-off, because RBL now stops
below the trip point by the charge it shares with VS, and that side binds. At commit dc5e4c0 the
schematic column gave 338 mV at slow_cold, 26 mV more than the drawn column did then.
