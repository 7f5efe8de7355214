# Drawn leaves

Every leaf of the macro is drawn by a short Magic Tcl script of its own under layout/, with the
kit's ordinary logic rules and the drawing procedures in layout/procs.tcl. `make layout` empties
build/layout and runs the scripts in turn, each writing its GDS and .mag views there, and fails
on any Magic DRC error. `make picture` draws the pictures with KLayout's Python module. The
leaves are placed into the macro by a later script, so each one keeps its ports on the edge that
faces what it joins.

| Leaf | Script | Size (um) | Pitch | Area, signoff (um²) | Wiring (fF) |
|---|---|---|---|---|---|
| column | layout/column.tcl | 6.43 by 36.21 | 6.43 um wide, rows at 1.70 um | 233.6 | 90.4 |
| row_decoder | layout/row_decoder.tcl | 13.75 by 36.62 | rows at 1.70 um | 508.4 | 157.0 |
| write_driver | layout/write_driver.tcl | 6.43 by 4.64 | 6.43 um wide | 31.0 | 5.0 |
| input_latch | layout/input_latch.tcl | 6.43 by 4.21 | 6.43 um wide | 28.4 | 6.3 |
| clock_driver | layout/clock_driver.tcl | 13.20 by 16.49 | none | 217.6 | 38.1 |

Area and wiring are signoff's figures (CELL.area_um2, which counts the implant layers that Magic
adds to the GDS, and CELL.wiring_fF) from `signoff run signoff/leaves.toml` in the CI run on a
fresh clone of commit 2b885c2, which ended in SIGNOFF PASS with DRC, LVS and extraction passed
for all five, every leaf's row met at its three corners and the column's footer fault caught by
LVS. The size is Magic's bounding box. signoff/leaves.toml, of
kind analog, holds every drawn leaf with one row on it alone, at typical, slow_cold and
fast_hot: the column's sense margin and the function errors of the write, latch, clock and
decoder benches. In signoff/lisrf.toml every leaf has its layout key, and so do the row decoder,
write driver and input latch in signoff/lisrf2r.toml, so every bench that holds a leaf
simulates its extracted netlist. The variant's own clock driver (clock_driver2r) and its column
are not drawn and stay schematics there.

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
crosses the column under row 0 on a met1 track of minimum width (y = -0.43 um), and REV_B on a
met3 track of minimum width at y = -0.83 um, which it reaches through a via stack at the
restore's gate pick-up. The two switch in opposite directions at both clock edges, so any
coupling between them is charged through twice the swing in each of the 16 columns. Kept on
different metals, they share 0.085 fF. The vertical tracks are on met2.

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
only. The column's row holds both evaluated bitline levels of the sense bench at least 150 mV from
the restore's trip point at the typical, slow_cold and fast_hot corners. Its planted fault
leaves the footer's gate contacts out of the script and must fail LVS. The two precharge
faults of signoff/lisrf.toml change cells/precharge.sch and the script alike, so the drawn
column still matches and carries the fault into every bench.

In signoff/lisrf.toml the column has its layout key, so every bench that holds the column
simulates the extracted netlist. The column's own wire estimates (RBL, VS, WBL, WBLB) are set
to zero there by column_wire_scale in netlist/loads.spice. The wordline and clock wire
estimates stay, because those wires cross the array.

### Results

Every figure comes from the extracted column as drawn at commit e7f0b1c, in the CI run on a fresh
clone of commit 2b885c2, whose layout is the same. Areas are from the script, and wiring from the
extracted netlist of that run (build/signoff/leaves/netlists/column.spice), where a net's figure
counts every capacitor that touches it. The sense margins at the three corners are from `signoff
run signoff/leaves.toml`, which ended in SIGNOFF PASS, and the rest from `signoff run
signoff/lisrf.toml` in the same run.

| Figure | Value |
|---|---|
| Bitcell area (pitch) | 10.93 um² (6.43 um by 1.70 um) |
| Column area (Magic's bounding box) | 232.83 um² (6.43 um by 36.21 um) |
| Wiring capacitance of the column | 90.4 fF |
| Wiring capacitance on RBL | 6.44 fF |
| Wiring capacitance on VS | 10.38 fF |
| Wiring capacitance on FOOT and Q_B | 2.61 fF and 0.59 fF |
| Wiring capacitance on PRE_B and REV_B | 1.39 fF and 1.55 fF, 0.085 fF of it between them |
| sense_margin, typical, slow_cold, fast_hot | 470, 379 and 586 mV |
| sense_margin_every_corner, worst of 30 samples | 282 mV at sf_hot, 297 mV at slow_cold |
| read_energy, typical | 78.3 fJ |
| read_access, slow_cold | 3.55 ns |
| noise_margin, fast_hot | 911 mV |

The footer's fingers grew from 2 um to 4 um, so the column is 2 um taller than with the footer
of 8/0.5 (34.21 um). Signoff's own area figure (233.63 um²) also counts the implant layers that
Magic adds to the GDS. The always-on nfet's strip added 0.26 fF to RBL, against 6.17 fF before.

### Always-on gate tie

The VDD tie of the always-on nfet's gate (a poly contact and its li) sat at x = 5.65 um, right
under the RBL track. It now sits at x = 6.10 um, right of the track, and the VDD li crosses under
RBL only once. RBL's extracted wiring went from 6.430 to 6.427 fF (`signoff extract
signoff/leaves.toml column` before and after), and a copy of the script with the tie's li left
out altogether, extracted by Magic outside the project, gave 6.422 fF. So the tie held about
0.005 fF of RBL, not the 0.26 fF that the strip added. That came with the strip's geometry, from
Q and RBL running side by side to the pull-down (0.13 to 0.21 fF) and RBL closer to VDD (0.32 to
0.43 fF), as doc/energy.rst records. The rows moved by less than their last digit, on the
schematic periphery at commit 7c794b6:

| Row | Before (CI run of 57bd425) | After (7c794b6) |
|---|---|---|
| read_energy, typical | 68.321 fJ | 68.317 fJ |
| bitline_fj (VDDB), typical | 32.8 fJ | 32.816 fJ |
| energy_ratio, typical | 0.60397 | 0.60387 |
| sense_margin, typical, slow_cold, fast_hot | 470, 379, 587 mV | 470, 379, 587 mV |

The after figures are from `signoff sim signoff/lisrf.toml energy --corner typical -j 1`, the
same for baseline, and `signoff sim signoff/leaves.toml sense --corner
typical,slow_cold,fast_hot -j 1`.

The sense margin is smaller than with the restore before the cut-off, because RBL now stops
below the trip point by the charge it shares with VS, and that side binds. At commit dc5e4c0 the
schematic column gave 338 mV at slow_cold, 26 mV more than the drawn column did then.

## Write driver

The write driver is drawn by layout/write_driver.tcl at the column pitch, 6.43 um wide and
4.64 um tall, so 16 drivers abut side by side. It sits on the column's top edge (y = 27.2 um in
the column), where WBL and WBLB leave the array, and the data latch sits on its top edge. Its
bottom edge holds nothing but met2 within 0.45 um, because the column's top row reaches 0.385 um
past its edge with its well, so you can place the driver right on the column with no gap.

![Write driver layout](write_driver_layout.png)

### Floorplan

The nfets sit above the VSS rail and the pfets under the VDD rail, every gate vertical. The WBL
inverter has a strip of its own on the left, with its drain on WBL at x = 1.05 um. The DB
inverter and the WBLB inverter share a second strip and its source at x = 3.40 um, with the WBLB
drain at x = 4.04 um. D reaches both of their gates through a poly bar in the gap between the
nfets and pfets, and DB runs on li from the DB drains to the WBL gate. WBL and WBLB go from their
drains onto met2 in the gap and straight down to the bottom edge. D comes in from the top edge on
met2 at x = 4.17 um and jogs over the pfets to the poly bar.

A substrate tap strip under the VSS rail and a well tap strip under the VDD rail tie the
substrate and the well. The rails, the substrate strip and the well run edge to edge, so abutted
drivers share them, and the well tap stops 0.18 um short of both edges.

| Port | Metal | Edge | Position (um) |
|---|---|---|---|
| WBL | met2, 0.14 wide | bottom | x = 1.05 |
| WBLB | met2, 0.14 wide | bottom | x = 4.04 |
| D | met2, 0.14 wide | top | x = 4.17 |
| VDD | met1 rail | left and right | y = 3.99 to 4.64, and a met2 stub at x = 2.61 from the bottom edge |
| VSS | met1 rail | left and right | y = 0.45 to 1.05, and met2 stubs at x = 0.35 and 3.60 from the bottom edge |

The met2 stubs lie on the column's VDD and VSS tracks, so the column's supplies join the
driver's rails when the two abut.

| Device | W/L (um) | Placed |
|---|---|---|
| DB inverter | n 0.42/0.15, p 0.42/0.2 | gate at x = 3.08, drain at x = 2.76 |
| WBL inverter | n 1.0/0.15, p 0.84/0.2 | gate at x = 1.32, one finger each |
| WBLB inverter | n 1.0/0.15, p 0.84/0.2 | gate at x = 3.72, one finger each |

### Results

Area and wiring are signoff's figures from `signoff run signoff/leaves.toml --only
drc,lvs,pex` at commit fda742f (DRC with the KLayout deck and Magic's full rules, LVS and
extraction all passed). The bench figures come from `signoff sim signoff/leaves.toml write
--corner CORNER -j 1`, on the extracted driver and with `--schematic` on the schematic, at the
same commit. Each run took 6 to 7 s.

| Figure | Value |
|---|---|
| write_driver.area_um2 | 31.00 um² (Magic's bounding box 6.43 by 4.64 um, 29.84 um²) |
| write_driver.wiring_fF | 5.02 fF |

| Write bench (ps) | typical, schematic | typical, extracted | slow_cold, schematic | slow_cold, extracted |
|---|---|---|---|---|
| D to WBL rise | 172 | 181 | 278 | 298 |
| D to WBL fall | 140 | 155 | 216 | 247 |
| D to WBLB rise | 137 | 142 | 225 | 238 |
| D to WBLB fall | 41 | 46 | 58 | 67 |
| function_errors | 0 | 0 | 0 | 0 |
| measure_failures | 0 | 0 | 0 | 0 |

The bench loads each bitline with 10 fF for the pass-gate junctions and the column's wire, which
stays in the deck because that wire belongs to the column.

## Input latch

The input latch is drawn by layout/input_latch.tcl, 6.43 um wide and 4.21 um tall. A data latch
sits on each write driver's top edge, its Q on the driver's D, and the address and enable latches
abut in a row in the lower left corner of the macro. G crosses the whole cell on met1, so a row
of abutted latches shares CLK_LATE on one line.

![Input latch layout](input_latch_layout.png)

### Floorplan

The pfets sit above the VDD rail at the bottom and the nfets under the VSS rail at the top. Both
strips have the same gate order: the G inverter, the input stage, the feedback stage and the
output inverter. The inner stack nodes are shared diffusion without contacts. Between the input
and feedback stages the pfet gate takes GB where the nfet gate takes G, and the other way round.
Those two gates are split in the gap, GB crosses from the input pfet to the feedback nfet on a
poly bar, and the three G contacts reach the G line from li.

GB, X and Q join their pfet and nfet drains on li across the gap. X reaches the output gates on
li, and Q reaches the feedback gates on li and goes down to the bottom edge on met2. D comes in
from the top edge on met2. The taps, rails and well follow the write driver, so the latch's VDD
rail and well meet the driver's when the latch sits on it.

| Port | Metal | Edge | Position (um) |
|---|---|---|---|
| D | met2, 0.14 wide | top | x = 1.40 |
| Q | met2, 0.14 wide | bottom | x = 4.17, on the write driver's D |
| G | met1 line, 0.23 wide | left and right | y = 2.145 to 2.375 |
| VDD | met1 rail | bottom, left and right | y = 0 to 0.55 |
| VSS | met1 rail | top, left and right | y = 3.65 to 4.21 |

| Device | W/L (um) | Gate at x (um) |
|---|---|---|
| G inverter | n 0.42/0.15, p 0.42/0.2 | 0.70 |
| Input stage, D devices | n 0.42/0.15, p 0.42/0.2 | 1.40 |
| Input stage, clocked devices | n 0.42/0.15 on G, p 0.42/0.2 on GB | 2.00 |
| Feedback stage, clocked devices | n 0.42/0.15 on GB, p 0.42/0.2 on G | 2.60 |
| Feedback stage, Q devices | n 0.42/0.15, p 0.42/0.2 | 3.22 |
| Output inverter | n 0.42/0.15, p 0.64/0.2 | 3.87 |

### Results

The figures come from the same runs as the write driver's, at commit fda742f, with the latch
bench (`signoff sim signoff/leaves.toml latch --corner CORNER -j 1`). Each latch run took 11 to
13 s.

| Figure | Value |
|---|---|
| input_latch.area_um2 | 28.36 um² (Magic's bounding box 6.43 by 4.21 um, 27.07 um²) |
| input_latch.wiring_fF | 6.29 fF |

| Latch bench (ps) | typical, schematic | typical, extracted | slow_cold, schematic | slow_cold, extracted |
|---|---|---|---|---|
| D to Q rise | 175 | 197 | 282 | 326 |
| D to Q fall | 298 | 333 | 484 | 555 |
| G to Q | 289 | 340 | 474 | 573 |
| function_errors | 0 | 0 | 0 | 0 |
| measure_failures | 0 | 0 | 0 | 0 |

The extracted latch is 11 to 21% slower than the schematic, which carries no wiring. In the
extracted netlist (`signoff extract signoff/leaves.toml input_latch`, same commit) X, GB and Q
each carry about 1 fF of wiring (0.95, 1.00 and 1.12 fF, counting every capacitor that touches
the net), and the G line 1.82 fF. signoff/lisrf.toml and signoff/lisrf2r.toml give both leaves
their layout keys, so every bench that holds a latch or a write driver simulates the extracted
netlist. The 26 latches of the clock bench then add their G lines to CLK_LATE, beside the
bench's own CLK_LATE wire estimate, which stays.

The clock rows were run once with both leaves extracted, at fast_hot, where the precharge margin
is smallest (`signoff sim signoff/lisrf.toml clock --corner fast_hot -j 1`, commit fda742f, 272
s). Against the CI run of commit 57bd425 with schematic latches, the rows move
as follows, and every row still holds.

| Row at fast_hot | Schematic latches (57bd425) | Extracted latches (fda742f) |
|---|---|---|
| replica_margin_write | 0.365 ns | 0.476 ns |
| replica_margin_read | 0.424 ns | 0.539 ns |
| latch_close | 0.659 ns | 0.716 ns |
| precharge_off_margin | 42.7 ps | 41.7 ps |

## Abutment

Two copies of each leaf placed side by side at 6.43 um, two latches stacked on two drivers, and a
driver on the column's top edge were checked with Magic's full rules at commit fda742f, with no
error, in a script outside the repository. signoff checks each leaf alone.

## Clock driver

The clock driver is drawn by layout/clock_driver.tcl in the same manner as the column, and
`make layout` runs it after the column's script. It is a compact cell for the lower left corner
of the macro, 13.20 um by 16.49 um, placed left of the first column's read periphery and next to
the read decoder's foot. The cell uses the column's y, so PRE_B and REV_B leave its right edge at
exactly the heights and on the metals where they cross the column (PRE_B on met1 at y = -0.43 um,
REV_B on met3 at y = -0.83 um). Its x runs from 0 at
the left edge to 13.20 um at the right edge, which the column abuts.

![Clock driver layout](clock_driver_layout.png)

### Floorplan

The 42 devices sit in three rows of gates in the usual standard-cell manner: a tap strip under
each rail, the nfet strip next to VSS, a gap of 0.9 um for the poly contacts and the pfet strip
next to VDD. Rows B and A share their VDD rail, rows A and C their VSS rail. Devices narrower
than their strip sit against the gap, so outputs that cross the gap on li are short. Wide
devices are drawn as fingers, and the fingers of one gate are joined by a poly bar in the gap.

| Row | Rails (y, um) | Gates, left to right |
|---|---|---|
| B | VSS -1.35, VDD -6.75 | LATE_B inverter, CLK_LATE driver, REV_PRE copy, REV_B NAND2, REV_N inverter, REV_B driver, PRE_B NAND2 |
| A | VDD -6.75, VSS -11.15 | detector, replica wordline driver, R_WLB inverter, NOR3, gate NAND2, CLK inverter |
| C | VSS -11.15, VDD -16.37 | wordline dummies (M19, M20), GATE_B dummies (M7, M8) |

The replica runs from the CLK inverter at the right end of row A to the detector at its left
end. R_WL drops on met2 to its dummies in row C, right under the driver, and R_GATE_B drops to
its dummies under the NAND2. R_DET rises on met2 to row B, where the two buffers make CLK_LATE.
CLK_LATE runs on met1 along the nfet strip of row B to the precharge gate and its copy at the
right end, so PRE_B and REV_B are made next to the right edge.

| Device | W/L (um) | As drawn |
|---|---|---|
| M1, M2 (CLK inverter) | 0.42/0.2, 0.64/0.15 | one finger each |
| M3, M4 (gate NAND2 pfets) | 1.0/0.2 each | two fingers of 0.5 um each |
| M5, M6 (gate NAND2 stack) | 2.0/0.15 each | two fingers of 1.0 um each, both stack nodes joined on met1 |
| M7 (GATE_B dummy) | 12.6/0.2 | nine fingers of 1.4 um, source and drain on VDD |
| M8 (GATE_B dummy) | 6.3/0.15 | nine fingers of 0.7 um under M7's, source and drain on VSS |
| M9 to M14 (NOR3) | 0.84/0.2, 0.42/0.15 | one strip a side, the tied inputs on li from the next rail contact |
| M15, M16 | 0.84/0.2, 1.0/0.15 | one finger each |
| M17, M18 (replica driver) | 3.0/0.2, 1.5/0.15 | two fingers a side |
| M19 (wordline dummy) | 19.2/0.15 | ten fingers of 1.92 um, source and drain on VSS |
| M20 (wordline dummy) | 2.0/0.5 | two fingers of 1.0 um, on the same poly bar as M19 |
| M21 to M26 | as the schematic | one finger each, M25 and M26 in two |
| M27 to M30 (PRE_B NAND2) | 2.0/0.2, 1.5/0.15 | one finger each, PRE_B on both pfet drains |
| M33 to M44 (REV_B path) | as the schematic | one finger each |

### Ports

| Port | Metal | Edge | Position (um) |
|---|---|---|---|
| CLK | met2 | bottom | x = 10.94 |
| RE | met2 | bottom | x = 6.58 |
| CLK_LATE | met2 | bottom | x = 3.00 |
| PRE_B | met1, 0.14 um wide | right | y = -0.43 |
| REV_B | met3, 0.30 um wide | right | y = -0.83 |
| VDD | met1 rails, 0.34 um wide | left and right | y = -6.75 and -16.37 |
| VSS | met1 rails, 0.34 um wide | left and right | y = -1.35 and -11.15 |

The rails run over the whole width. Two met2 straps near the right edge join the two VDD rails
(x = 12.3 um) and the two VSS rails (x = 12.7 um). CLK, RE and CLK_LATE leave the bottom edge,
which faces the row of input latches under the periphery. The devices and the well of rows B
and A stay 1.4 um from the right edge, so the column's well can abut there without a spacing
error. Row C lies below the column's periphery and its well reaches to 0.5 um from that edge.
Only PRE_B (met1), REV_B (met3) and the rails (met1 and li) reach the right edge. Inside the cell, r_wl and r_gate_b are
labelled for probes.

### Dummy loads

M7, M8, M19 and M20 have their source and drain on one rail. LVS drops such shorted dummies
before it compares sizes, so the lvs check does not see them at all, and a missing or wrongly
sized dummy would still pass. Their sizes were therefore read from the extracted netlist that
`signoff extract signoff/leaves.toml clock_driver` writes (build/extracted/clock_driver.spice),
which keeps every dummy finger with its gate on r_gate_b or r_wl. After merging the fingers the
netlist holds 12.6/0.2 and 6.3/0.15 on r_gate_b and 19.2/0.15 and 2.0/0.5 on r_wl, as the
schematic has. The benches simulate that netlist, so the dummies' gate capacitance, on which the
replica's timing rests, is in every extracted run.

### Checks and results

`signoff run signoff/leaves.toml --only drc,lvs,pex` passes DRC (the kit's KLayout deck and
Magic's full rules), LVS against build/cells/clock_driver.spice and extraction with capacitance
only. The leaf's own row in signoff/leaves.toml, clock_function, holds the clock bench's
function errors at 0 at the typical, slow_cold and fast_hot corners on the extracted clock
driver. Of that row only the typical corner has been run so far (`signoff sim
signoff/leaves.toml clock --corner typical -j 1`, 252 s, no function errors), and the runs of
signoff/lisrf.toml below cover the other corners on the same extracted netlist. In signoff/lisrf.toml the clock driver has its layout key, so every bench that holds it
simulates the extracted netlist. The clock bench has no wire estimate inside the leaf, and its
CLK_LATE, PRE_B and REV_B estimates stay because those wires cross the array.

| Figure | Value |
|---|---|
| clock_driver.area_um2 | 217.6 um² (13.20 um by 16.49 um) |
| clock_driver.wiring_fF | 38.2 fF, 24.6 fF of it on VSS and 20.9 fF on VDD (a capacitor between two nets counts on both) |
| Wiring on R_WL, R_GATE_B, R_DET | 3.75, 4.87 and 1.23 fF |
| Wiring on PRE_B, REV_B, CLK_LATE | 1.93, 1.42 and 3.67 fF, 0.40 fF of it between PRE_B and REV_B (REV_B on met3 at the right edge, CI run of 2b885c2) |

Area and wiring come from `signoff run signoff/leaves.toml --only drc,lvs,pex` at commit
92f055e, which drew the layout as it is now. The per-net figures add every capacitor that
touches the net in that run's netlist (build/signoff/leaves/netlists/clock_driver.spice).

The clock bench's figures below compare the schematic clock driver, from the CI run on a fresh
clone of commit 57bd425, with the extracted one, from `signoff sim signoff/lisrf.toml clock
--corner CORNER -j 1` at commit 92f055e. Every other block in the bench is its schematic in both
runs. Every clock row of signoff/lisrf.toml is met at every corner in both. The energy is the
clock driver's supply energy over one read cycle (clock_read_cycle_fj).

| Corner | replica_margin_write_ns | replica_margin_read_ns | clk_to_late_fall_ns | precharge_off_margin_ns | function_errors | measure_failures | Clock driver energy (fJ) |
|---|---|---|---|---|---|---|---|
| typical | 0.484 → 0.599 | 0.560 → 0.668 | 0.854 → 0.975 | 0.1040 → 0.1003 | 0 → 0 | 0 → 0 | 943 → 1032 |
| slow_cold | 0.732 → 0.984 | 0.819 → 1.072 | 1.305 → 1.539 | 0.2266 → 0.2180 | 0 → 0 | 0 → 0 | 736 → 816 |
| fast_hot | 0.365 → 0.408 | 0.424 → 0.468 | 0.659 → 0.724 | 0.0427 → 0.0433 | 0 → 0 | 0 → 0 | 1184 → 1306 |
| fs_cold | 0.553 → 0.689 | 0.638 → 0.768 | 1.037 → 1.187 | 0.1789 → 0.1789 | 0 → 0 | 0 → 0 | 744 → 832 |
| sf_hot | 0.639 → 0.788 | 0.720 → 0.876 | 1.089 → 1.254 | 0.1485 → 0.1451 | 0 → 0 | 0 → 0 | 761 → 838 |

Each cell gives the schematic's figure, then the extracted one. The precharge margin moves by at
most 3.8% (slow_cold) and by +0.6 ps at fast_hot, where it is thinnest, so PRE_B's gate and its
short output keep the schematic's turn-off. The replica is slower than on the schematic. CLK_LATE
rises 0.05 ns (fast_hot) to 0.26 ns (slow_cold) later and falls 0.07 to 0.23 ns later, so the
latches open and close later and both replica margins grow. The drawn replica carries wiring that
the schematic has not, about 3.75 fF on R_WL, 4.87 fF on R_GATE_B and 1.23 fF on R_DET, whose
weak pfet makes the slowest edge. How much of the delay each of them adds has not been measured.
The clock driver's energy per read cycle is 9 to 12% higher, for the same reason.

## Row decoder

The row decoder is drawn by layout/row_decoder.tcl with the same rules and procedures as the
column, and `make layout` runs it after the column's script. It draws one wordline slice and
places it 16 times at the bitcell row pitch of 1.70 um, odd rows mirrored as in the column, so
that each wordline leaves the decoder at the height of its row. The foot under row 0 holds the
address inverters, both predecoders, the CLK inverter and the gate NAND2. The script prints
Magic's DRC count and the areas, and fails on a DRC error. `make picture` draws the picture.

![Row decoder layout](row_decoder_layout.png)

### Floorplan

The drawing is that of the read decoder, with the array on its right. The write decoder is the
same cell mirrored about a vertical axis, so there x becomes 13.75 um minus x.

In the slice every diffusion strip runs vertically and every gate horizontally, so a device's
width lies across x and a wide device fits the 1.70 um pitch. Source contacts sit on the row
edges, where the mirrored neighbour draws the same contact. From the left, the slice holds the
track bundle, the NOR3's input pads, the NOR3's pfet and nfet strips, the first inverter's nfet
and pfet, the last inverter's pfet and nfet, and the wordline bar on the edge. The NOR3's pfet
stack has PRE0 at VDD and GATE_B next to the output, as in the schematic.

The eight predecode lines and GATE_B run on vertical met2 tracks at x = 0.25 + 0.4 k um (PRE1_0
to PRE1_3, then PRE0_0 to PRE0_3, then GATE_B at 3.45 um). The NOR3's inputs cross the bundle as
met1 stubs (PRE0 at a local y of 1.46 um, PRE1 at 1.03 um, GATE_B at 0.60 um). GATE_B's via is
in the slice. The two predecode vias of each row are placed by the top cell, on track
4 + i mod 4 for PRE0 and track i div 4 for PRE1.

The foot has two rows of gates with horizontal diffusion and vertical gates. The upper row, from
y = -3.33 to -0.60 um, holds the eight predecode NAND2s in four mirrored pairs, PRE1 on the left
and PRE0 on the right. The lower row, from y = -5.34 to -8.38 um, holds the address inverters
under their predecoder, the gate NAND2 and the CLK inverter. Between the rows, the address lines
run on met1 at y = -3.62, -4.10, -4.58 and -5.06 um (A2B, A2, A3B and A3 under PRE1, A0B, A0, A1B
and A1 under PRE0), and every gate line of the upper row comes down in poly to a contact on its
own address line. The predecode outputs and GATE_B climb on met2 and turn left into their tracks
in a staircase, the rightmost output highest, so no two cross. The foot reaches 9.02 um under
row 0, level with the column's read periphery.

| Port | Metal | Edge | Position (um) |
|---|---|---|---|
| WL0 ... WL15 | met1 bar, x = 13.43 to 13.75 | right (array) | even row i: y = 1.7 i + 0.66 to 1.7 i + 1.34; odd row i: y = 1.7 i + 0.36 to 1.7 i + 1.04 |
| A3, A2, A1, A0 | met2 | bottom, y = -9.02 | x = 1.78, 3.58, 6.78, 8.58 |
| EN, CLK | met2 | bottom, y = -9.02 | x = 11.21, 12.97 |
| VDD | met1 rails | top and both sides | vertical rails at x = 5.12 to 5.92 and 10.35 to 11.69 up to the top edge; foot rails at y = -0.75 and -8.23 across the width |
| VSS | met1 rails | top and both sides | vertical rails at x = 6.52 to 6.82 and 12.35 to 12.98 up to the top edge; foot rails at y = -3.15 and -5.47 across the width |

Each wordline bar covers its row's read and write wordline heights in the column, so the macro
joins RWLi and WWLi with a straight met1 strap at the height of the column's wordline. The two
VDD rails of the slices are joined on met2 in every row, and so are the two VSS rails. VDD and
VSS reach the foot's rails inside the leaf. Every row has a well tap in each well and two
substrate taps, one of them on the array edge, because the inverters' well keeps the first
substrate tap out of reach of the last nfet.

### Devices

| Stage | Schematic W/L (um) | Drawn |
|---|---|---|
| Row NOR3 | p 0.84/0.2 three in series, n 0.42/0.15 three in parallel | one pfet strip and one nfet strip |
| First inverter | n 1.0/0.15, p 0.84/0.2 | two fingers each, 2 x 0.5 and 2 x 0.42 |
| Last inverter | n 1.5/0.15, p 3.0/0.2 | two fingers each, 2 x 0.75 and 2 x 1.5 |
| Address inverters | n 0.42/0.15, p 0.64/0.2 | one finger each |
| Predecode NAND2 | n 0.64/0.15 in series, p 0.64/0.2 | pairs share their VDD and VSS contacts, the late input next to the output |
| CLK inverter | n 0.64/0.15, p 0.42/0.2 | one finger each |
| Gate NAND2 | n 2.0/0.15 in series, p 1.0/0.2 | two nfet stacks of 1.0 in parallel with their middle nodes joined, CLKB next to the output; pfets 2 x 0.5 per input |

The sizes are those of the schematic, which the layout did not change.

### Checks

`signoff run signoff/leaves.toml --only drc,lvs,pex` checks the decoder's DRC, its LVS against
build/cells/row_decoder.spice, and its extraction with capacitance only. The configuration's row
decoder_function runs the decoder bench on the extracted decoder, both instances, at typical,
slow_cold and fast_hot. The decoder has its layout key in signoff/lisrf.toml and
signoff/lisrf2r.toml, so every bench there that holds a decoder simulates the extracted one. No
bench held a wire estimate inside the decoder. The wordline estimates stay, because the
wordlines cross the array.

### Results

The area and wiring figures are from `signoff run signoff/leaves.toml --only drc,lvs,pex` on the
layout of commit 78bd5a5 (DRC, LVS and extraction passed), where a net's wiring counts every
capacitor that touches it. The bench figures are from `signoff sim signoff/leaves.toml decoder
--corner C -j 1`, on the extracted decoder and with `--schematic` on the schematic, at the same
commit, each on one thread with at most two runs at once.

| Figure | Value |
|---|---|
| row_decoder.area_um2 (signoff, with the implant layers) | 508.4 um² |
| Magic's bounding box | 503.46 um² (13.75 um by 36.62 um) |
| Slice | 23.38 um² a row (13.75 um by 1.70 um) |
| row_decoder.wiring_fF | 157.0 fF |
| Wiring on GATE_B | 15.5 fF |
| Wiring on each predecode line | 8.8 to 12.0 fF |
| Wiring on SEL and WLB of a row | 1.1 fF and 0.9 fF |

| Figure | typical, schematic | typical, extracted | slow_cold, schematic | slow_cold, extracted |
|---|---|---|---|---|
| clk_to_rwl_ns | 0.533 | 0.635 | 0.861 | 1.045 |
| clk_to_wwl_ns | 0.607 | 0.696 | 0.963 | 1.139 |
| clk_to_wwl_off_10_ns | 0.648 | 0.869 | 0.973 | 1.437 |
| function_errors | 0 | 0 | 0 | 0 |
| measure_failures | 0 | 0 | 0 | 0 |
| Run time | 103 s | 158 s | 94 s | 156 s |

Most of the slower turn-off is GATE_B's rise. The typical runs' decks were run again with
`ngspice -b`, cut to the first two cycles and saving the write decoder's inner nets. There
GATE_B rose 0.331 ns after CLK in the extracted decoder against 0.218 ns in the schematic, and
the later stages added 0.05 ns between them. GATE_B's wiring is
about a third of its load: 3.8 fF to the neighbouring PRE0_3 track, 3.7 fF to VDD and 3.0 fF to
VSS. The clock driver's replica of the turn-off path is still the schematic copy, so its margins
shrink. With both decoders extracted, `signoff sim signoff/lisrf.toml clock --corner fast_hot -j
1` (313 s) gave replica_margin_write 0.281 ns and replica_margin_read 0.338 ns, against 0.365 and
0.424 ns with the schematic decoders in the CI run of commit 57bd425, and precharge_off_margin
0.106 ns against 0.043 ns, because the wordline now rises later. Every row of that run was met.
The other corners of the clock bench were not run.

## All leaves extracted

With every leaf drawn, the benches of signoff/lisrf.toml that hold the periphery simulate the
extracted column, decoders, latches, write drivers and clock driver together, joined by the
wire estimates of netlist/loads.spice for the wires that cross the array. The table compares the
clock and access benches at every corner before, with the schematic periphery (CI run on a fresh
clone of commit 57bd425), and after, with every leaf extracted (`signoff sim signoff/lisrf.toml
clock --corner CORNER -j 1` and the same for access, at commit 3bf0f4e, whose figures the CI run
on a fresh clone of commit ea795de repeated to the last digit).

| Figure (ns) | typical | slow_cold | fast_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| precharge_off_margin | 0.104 → 0.204 | 0.227 → 0.406 | 0.043 → 0.111 | 0.179 → 0.315 | 0.149 → 0.271 |
| q_hold | 1.43 → 1.64 | 2.14 → 2.50 | 1.10 → 1.21 | 1.72 → 2.03 | 1.78 → 2.04 |
| CLK falling to RWL (clock bench) | 0.522 → 0.626 | 0.829 → 1.036 | 0.377 → 0.448 | 0.631 → 0.780 | 0.675 → 0.813 |
| CLK rising to CLK_LATE rising | 1.12 → 1.37 | 1.69 → 2.15 | 0.84 → 0.99 | 1.33 → 1.61 | 1.40 → 1.75 |
| replica_margin_write | 0.484 → 0.570 | 0.732 → 0.843 | 0.365 → 0.426 | 0.553 → 0.619 | 0.639 → 0.778 |
| replica_margin_read | 0.560 → 0.640 | 0.819 → 0.933 | 0.424 → 0.485 | 0.638 → 0.704 | 0.720 → 0.862 |
| latch_close | 0.854 → 1.042 | 1.305 → 1.622 | 0.659 → 0.781 | 1.037 → 1.269 | 1.089 → 1.327 |
| read_access_every_corner | 1.23 → 1.31 | 3.30 → 3.50 | 0.77 → 0.83 | 3.09 → 3.23 | 1.42 → 1.56 |

Every row is met at every corner in the after runs, with no function error and no missed
measure. Several figures move by more than 10%, each for a reason the extraction shows:

- The precharge margin doubles (0.043 to 0.111 ns at fast_hot, where it is thinnest) because the
  read wordline now rises 0.07 to 0.21 ns later, while PRE_B rises as it did. The drawn
  decoder's GATE_B carries 15.5 fF of wiring along the 16 slices, which slows its fall, and
  each row's driver carries about 2 fF more (Row decoder, Results).
- q_hold grows by 0.12 to 0.36 ns because Q falls once REV_B rises, which follows CLK_LATE, and
  CLK_LATE now rises 0.15 to 0.46 ns later: the drawn replica carries about 10 fF of wiring on
  R_WL, R_GATE_B and R_DET (Clock driver, Checks and results), and CLK_LATE drives the 26 drawn
  latches, each with 1.8 fF on its G line besides the bench's CLK_LATE wire estimate.
- latch_close grows by 0.12 to 0.32 ns for the same reason, still under half of its 3 ns limit.
- The replica margins grow by 10 to 22%, because the replica slowed more than the decoders' turn-off.

The clock driver's supply energy per read cycle (clock_read_cycle_fj, which meters the clock
driver, latches and decoders together and is limited by no row) went from 943 to 1211 fJ at
typical and from 1184 to 1515 fJ at fast_hot, the charge of the wiring that the extraction adds:
157 fF in each decoder, 6.3 fF in each of the 26 latches and 38 fF in the clock driver.

The other rows of signoff/lisrf.toml moved as follows between the same two CI runs (57bd425
before, ea795de after). The full array's power grew from 23.9 to 29.9 uW at typical (+25%, the
limit is 40 uW), because each cycle now also charges the decoders' predecode lines and GATE_B,
the latches' inner nets and the clock driver's wiring. The read energy grew from 68.3 to 69.1 fJ
at typical and VDDB's share from 32.8 to 33.0 fJ. The column now sees the later wordline, REV_B
and PRE_B edges of the extracted periphery, and which of them adds the 0.8 fJ has not been
separated. The model's agreement stayed within 5.2% at every corner (5.15%
at fs_cold), and the sense, noise and standby rows, whose benches hold no periphery leaf or
only its leakage, did not move. energy_ratio, whose bench drives both columns from the same
extracted periphery, is 0.60395 against 0.60397.
