# LISRF periphery

The periphery of the 16x16 register file contains four leaf cells. Each is an xschem schematic under `cells/`, built from static CMOS on `nfet_01v8` and `pfet_01v8`. Every pfet uses L = 0.2 um because the fast-hot pfet at L = 0.15 um leaks about 50 nA per um of width, which alone would use up the standby budget. Nfets use L = 0.15 um, since their leakage at fast_hot is below 0.05 nA/um.

Every leaf is also drawn in Magic, and the benches simulate its extracted netlist (the layout document, Drawn leaves). The tables of this guide come from the schematics. You build the netlists with `make cells`. The row decoder schematic is generated: after changing a size in `scripts/make_row_decoder.py`, run `python3 scripts/make_row_decoder.py` from the project root and commit both files.

## Cells

| cell | ports |
|---|---|
| write_driver | D WBL WBLB VDD VSS |
| input_latch | D G Q VDD VSS |
| row_decoder | A0 A1 A2 A3 EN CLK WL0 ... WL15 VDD VSS |
| clock_driver | CLK RE CLK_LATE PRE_B REV_B VDD VSS |

### Input latch

The latch is a clocked-inverter latch with its own G inverter. It is transparent while G is high and gives Q = D. All 26 copies (RE, WE, RA[3:0], WA[3:0], D[15:0]) are placed with G on CLK_LATE. The devices are minimum size, so each latch adds about 3 fF of gate to CLK_LATE. The output inverter has a 0.64 um pfet for the decoder or write-driver input on Q.

### Write driver

A minimum inverter makes the complement of D. WBL is driven from it and WBLB from D directly, each by an inverter with a 1.0 um nfet and a 0.84 um pfet. The nfet pulls a bitline of about 10 fF low through the 0.6 um pass gate, and it must win against the cell pfet at fs_cold.

### Row decoder

The decoder has two 2-to-4 NAND2 predecoders (A1 A0 and A3 A2) with address inverters. GATE_B = NAND2(EN, CLKB) enables every row while CLK is low and EN is high. Each row has a NOR3 of its two active-low predecode lines and GATE_B, followed by a two-inverter driver (n 1.0 p 0.84, then n 1.5 p 3.0) sized for a write wordline of about 45 fF. The same cell serves reads (EN = latched RE) and writes (EN = latched WE).

In each stack the input that switches last (CLKB in the gate NAND2, GATE_B in the NOR3) is placed next to the output. The CLK inverter pfet and the NOR3 pfets are kept small, so the wordline rises only after precharge has ended.

### Clock driver

CLK_LATE is CLK delayed through a replica of the wordline turn-off path. The replica copies the decoder CLK inverter, gate NAND2, NOR3 and two-inverter driver with their sizes, ties the enable and address inputs to their active levels, and loads GATE_B and the replica wordline with dummy nfet and pfet gates. The wordline load stands for 32 pass gates of 0.6 um plus the wire. A detector inverter with a weak pfet and two buffers follow, so CLK_LATE rises only after every wordline is below 10 % of VDD. The last buffer (p 3.0 n 1.5) drives the 26 latches.

PRE_B = NAND2(CLK, CLK_LATE) is a single stage with 2 um pfets, so precharge starts after the wordlines are off and ends directly after CLK falls. REV_B = NAND2(RE, REV_PRE), buffered by two inverters, is low only during a read evaluation. REV_PRE = NAND2(CLK, CLK_LATE) is a minimum-size copy of the precharge gate, so REV_B rises together with the start of precharge, once the read wordline is off: the restore's reset of FOOT then no longer drains RBL and VS through a read stack that is still open. It was first taken from PRE_B itself, whose extra load cut the precharge margin at fast_hot from 41 to 30 ps; with the copy it is 43 ps, and CLK falling to REV_B falling takes 0.27 ns at fast_hot (`signoff sim signoff/lisrf.toml clock --corner fast_hot`, commit e716acb). The table below is from an earlier run of the schematic benches, before that change. The clock bench loads PRE_B and REV_B as 16 drawn columns do, with capacitors from netlist/loads.spice: 16 times the gate charge of a precharge cell on PRE_B and of a restore's header and reset on REV_B (0.5 and 1.05 fF at fast_hot), 16 times a drawn column's PRE_B and REV_B wiring (1.31 and 1.46 fF, with 0.085 fF between the two nets), and the 15 fF wire estimate on each net. It holds no precharge or restore cell, because signoff/leaves.toml, which judges the clock driver on this bench, accepts only drawn cells in its decks.

## Timing

The user launches every input on the rising edge of CLK. The latches open when CLK_LATE rises, after the wordlines are off, so new write data and addresses never reach a selected word. They close when CLK_LATE falls, shortly after CLK falls. Inputs must be stable from 2 ns before the falling edge until 3 ns after it. The latches must therefore close within 3 ns of the falling edge, which the clock bench reports as `clk_to_late_fall_ns`.

## Benches

Each bench is a plain ngspice deck under `bench/` with a `[[bench]]` entry in `signoff/lisrf.toml`. Inputs come from PWL or pulse sources through `sky130_fd_sc_hd` buffers. Loads are C elements, with their wire part scaled by `wire_scale`. Leakage is the average supply current of a settled transient with the clock stopped high and RE = WE = 0. Run a bench with:

```
make cells
signoff sim signoff/lisrf.toml clock --corner typical,slow_cold,fast_hot,fs_cold,sf_hot -j 1 --out build/sim/clock
```

| bench | what it checks |
|---|---|
| latch | transparent and held levels (including D changing 0.5 ns after G falls), D-to-Q and G-to-Q delays, leakage of one latch and of 26 |
| write | D-to-WBL and D-to-WBLB delays, 10-90 % bitline edges on 10 fF, settled levels, leakage of one driver and of 16 |
| decoder | every address in both decoders with RWL loads of 20 fF and WWL loads of 45 fF, no wordline while CLK is high or EN is low, worst CLK-to-wordline delays, leakage of both decoders |
| clock | clock driver with 26 latches on CLK_LATE and both decoders on latched inputs: replica margin, latch closing time, precharge and REV_B timing, leakage and energy per read cycle |

The replica margin is the time from the last wordline falling to 10 % of VDD until CLK_LATE rises to 50 %, and it must be positive. Precharge counts as off once PRE_B is within 0.4 V of VDD, and the precharge margin is the time from that point until the read wordline reaches 10 % of VDD. Every bench prints `measure_failures`, which counts measurements that found no crossing, and `function_errors`. Both must be 0.

## Results

The schematic netlists were simulated at every corner of the sign-off configuration, on the periphery branch merged at commit ffe8ce1. Leakage figures are at the corner shown, and only fast_hot is budgeted.

| figure | typical | slow_cold | fast_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| CLK fall to RWL 50 %, 20 fF (ns) | 0.52 | 0.83 | 0.37 | 0.62 | 0.67 |
| CLK fall to WWL 50 %, 45 fF (ns) | 0.58 | 0.94 | 0.42 | 0.70 | 0.76 |
| CLK rise to WWL 10 % (ns) | 0.61 | 0.94 | 0.46 | 0.76 | 0.74 |
| replica margin, write wordline (ns) | 0.49 | 0.73 | 0.36 | 0.55 | 0.63 |
| replica margin, read wordline (ns) | 0.56 | 0.82 | 0.43 | 0.63 | 0.72 |
| CLK rise to CLK_LATE rise (ns) | 1.11 | 1.69 | 0.83 | 1.32 | 1.39 |
| CLK fall to CLK_LATE fall (ns) | 0.85 | 1.31 | 0.64 | 1.03 | 1.07 |
| precharge off to RWL 10 % (ns) | 0.11 | 0.23 | 0.05 | 0.18 | 0.15 |
| CLK fall to REV_B fall (ns) | 0.28 | 0.41 | 0.22 | 0.34 | 0.35 |
| latch D to Q, rise / fall (ps) | 175 / 298 | 282 / 484 | 127 / 204 | 214 / 354 | 212 / 377 |
| D to WBL, rise / fall (ps) | 172 / 140 | 278 / 216 | 125 / 103 | 204 / 162 | 217 / 181 |
| WBL fall 90-10 %, 10 fF (ps) | 71 | 90 | 61 | 78 | 86 |
| clock driver energy per read cycle (fJ) | 937 | 733 | 1174 | 747 | 753 |
| two decoders, standby (nA) | 0.30 | 0.22 | 7.8 | 0.23 | 1.5 |
| 16 write drivers, standby (nA) | 0.16 | 0.10 | 7.3 | 0.10 | 0.77 |
| 26 latches and clock driver, standby (nA) | 0.45 | 0.29 | 14.7 | 0.29 | 1.1 |

Every bench reported `function_errors = 0` and `measure_failures = 0` at every corner. The precharge margin is smallest at fast_hot (50 ps). The clock driver energy includes the replica and CLK_LATE with its 26 latches, not only PRE_B and REV_B.

The write itself through a bitcell is not simulated in these benches, because they load the bitlines with capacitors only. The wordline loads are also capacitors, so the replica tracking against drawn wordlines with wire resistance has not been checked.
