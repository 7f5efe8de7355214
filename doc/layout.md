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
