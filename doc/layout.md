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
