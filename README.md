# LISRF

LISRF is a 16-word by 16-bit register file with one write port and one read port, built at
transistor level on SKY130 for the line buffers of a low-power image sensor. Its read bitlines
use reduced-swing evaluation. The read stacks of a column return to a shared read-source node
(VS), which a diode-connected nfet_01v8_lvt footer holds above ground while current flows, so the
read bitline (RBL) swings from VDD towards VS. A high-skewed inverter, whose pull-up is a
pfet_01v8_lvt at L = 0.35 um, restores full swing and drives both the keeper switch and the data
output. Once Q has risen, its complement Q_B opens a switch under the footer, so the read path is
cut and RBL stops a little below the restore's trip point, and the restore's pull-down, which
returns through the same switch, draws nothing while Q is held high. The precharge and keeper
draw from a bitline supply of their own, VDDB, which the array joins to VDD and the energy and
baseline benches meter apart.

```
 CLK ----> clock_driver --CLK_LATE--> input_latch x26 <-- RA RE WA WE D[15:0]
              |  PRE_B, REV_B                |
              |                 latched RA,RE | latched WA,WE    latched D[i]
              |                 row_decoder   | row_decoder      write_driver
              |                 (read)        | (write)          |  WBL WBLB
              |                   RWL[15:0]   |  WWL[15:0]       |
              +----------------> column x16: 16 bitcell --RBL--> precharge + keeper
                                 read stacks -> VS -> footer      sense_restore --> Q[i]
```

The array precharges while CLK is high and evaluates while it is low. Every input passes a latch
that opens on CLK_LATE, a replica of the wordline turn-off path, so new data never reaches a word
that is still selected. Reading a stored 1 discharges RBL and drives Q high.

A read and a write of two different words can share a cycle, which is how a line buffer uses the
file. A read of the word that is being written in the same cycle is undefined.

lisrf2r is a variant with a second read port on the same bitline scheme, beside LISRF and built
from its leaf cells (doc/lisrf2r.rst). Its bitcell has a second read stack on RWLB, RBLB and VSB,
and each port of its column has a precharge and keeper on a bitline supply of its own, a footer
with its own switch and a sense-restore. Both ports may read any words in one cycle, the same
word included, beside a write of a third word. The variant is judged in its own
configuration, signoff/lisrf2r.toml, and LISRF's cells, netlists and rows do not depend on it.

```
 CLK --> clock_driver2r --CLK_LATE--> input_latch x31 <-- RAA REA RAB REB WA WE D[15:0]
            |  PRE_B, REV_BA, REV_BB
            |   read decoder A   read decoder B   write decoder    write_driver x16
            |     RWLA[15:0]       RWLB[15:0]       WWL[15:0]        WBL WBLB
            +--> column2r x16: 16 bitcell2r --RBLA--> precharge, footer, sense_restore --> QA[i]
                                            --RBLB--> precharge, footer, sense_restore --> QB[i]
```

## Results

The datasheet, doc/datasheet.rst, is the user guide to the macro, with its timing, every row of
the sign-off and the figures at each corner.

Every leaf of the macro is drawn in Magic (doc/layout.md): the bit column, the row decoder
pitch-matched to the bitcell rows, the write driver and the input latch at the column pitch, and
the clock driver. They are signed off together in signoff/leaves.toml, each with zero DRC
errors, an LVS match and one row of its own at typical, slow_cold and fast_hot. Every bench of
signoff/lisrf.toml that holds a leaf simulates its extracted netlist, with capacitance only, so
the rows marked "extracted column and periphery" below come from the extracted column, decoders,
latches, write drivers and clock driver, joined by the wire estimates of the wires that cross
the array. The leaves are not yet placed into one macro, so the macro's area is the sum of the
leaves' (6,131 um², 23.9 um² a bit, with no straps). The two-read variant uses the drawn
decoders, write drivers and latches, while its column and clock driver are schematics. The model
rows come from model/lisrf.sv in Icarus, with parameters that the model bench measures at the
same corner, and the flow rows from the routed controller.

The sign-off run is `.ci/run` on a fresh clone of commit 2b885c2. `signoff run
signoff/leaves.toml` ended in SIGNOFF PASS with 6 of 6 spec items and 1 of 1 fault, and
`signoff run signoff/lisrf.toml` in SIGNOFF PASS with 40 of 40 spec items and 3 of 3 faults
passed; the stretch row energy_ratio was printed as missed, which gates nothing. `signoff run
signoff/lisrf2r.toml` ended in SIGNOFF OPEN with 16 of 18 spec items and 1 of 1 fault passed:
the variant's two read-energy rows miss and stand on signoff/pending (section Two-read
variant). Its reports are build/signoff/NAME/report.json.
`signoff` labels every kind-models figure "on the schematic", whichever extracted leaves a deck
holds; the run folders' cells.spice show the extracted netlists.

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| function_full_array: bits read back, full array checkerboard | at least 256 | typical | 256 | extracted columns and periphery, wires between them estimated |
| function_every_corner: bits read back, critical row and column, checkerboard and inverse, 30 of 32 reads beside a write | at least 62 | all five | 62 at every corner | extracted critical column and periphery, the rest as loads |
| read_energy: supply energy per column per read of a 1 | at most 80 fJ | typical | 78.3 fJ (33.3 fJ of it on VDDB, 21.0 fJ of PRE_B and REV_B shares) | extracted column and periphery, the other 15 columns' gates and wiring on PRE_B and REV_B |
| read_access: CLK falling to Q rising, worst of five reads | at most 10 ns | slow_cold | 3.55 ns | extracted column and periphery |
| noise_margin: DC on 15 unselected read wordlines | at least 300 mV | fast_hot | 911 mV | extracted column |
| sense_margin: both levels from the trip point, worst of 30 samples | at least 150 mV | slow_cold | 297 mV | extracted column |
| standby_current: full array, clock stopped high | at most 8 uA (stretch 4 uA) | fast_hot | 0.99 uA | extracted columns and periphery, wires between them estimated |
| array_power: writing and reading a checkerboard at 10 MHz | at most 40 uW | typical | 29.4 uW | extracted columns and periphery, wires between them estimated |
| model_agreement: model access time against the access circuit | at most 15% | all five | 4.72% (fs_cold); 1.29 typical, 3.12 slow_cold, 0.62 fast_hot, 0.60 sf_hot | model against extracted column and periphery |
| energy_ratio (stretch): bitline energy (VDDB) against the keeper-domino baseline's precharge and keeper at equal access | at most 0.6 | typical | 0.611 (33.3 against 54.4 fJ), missed | LISRF extracted column and periphery, baseline schematic |
| march_bench: failures of the controller's self-checking bench around the model | 0 | one run | 0 (24 of 26 injected faults detected, 2 listed misses) | model and controller in Icarus |
| reset_test: controller outputs X or Z after reset | 0 | one run | 0 | controller and its Yosys netlist in Icarus |
| flow_violations: routing, antenna, slew, capacitance and fanout violations | 0 | slow and fast Liberty | 0 | routed controller |
| setup_slack: worst setup slack, 5% derate | at least 0 ns | slow and fast Liberty | 42.42 ns (slow) | routed controller |
| hold_slack: worst hold slack, 5% derate | at least 0 ns | slow and fast Liberty | 0.281 ns (fast) | routed controller |

The project adds rows of its own, all met in the same run:

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| model_energy: the model's read energy per column per read of a 1 | at most 80 fJ | typical | 78.3 fJ | model, from the energy bench's circuit on the extracted column and periphery |
| sense_margin_every_corner: sense row, worse of two consecutive reads, 30 samples | at least 150 mV | all five | 282 mV (sf_hot); worst elsewhere 297 (slow_cold), 346 (fs_cold), 382 (typical), 468 (fast_hot) | extracted column |
| read_access_every_corner: worst of five consecutive reads | at most 10 ns | all five | 3.55 ns (slow_cold) | extracted column and periphery |
| read_energy_low_supply | at most 80 fJ | slow_cold, fs_cold, sf_hot | 59.4, 67.6 and 63.9 fJ | extracted column and periphery |
| rbl_capacitance: precharge charge over the swing | at most 18 fF | typical | 14.1 fF | extracted column |
| baseline_equal_access: baseline against LISRF access | within 5% | typical | -1.1% | LISRF extracted column and periphery, baseline schematic |
| distinct_words: 16 different words written, then read beside 15 writes | at least 256 bits | typical | 256 | extracted columns and periphery, wires between them estimated |
| array_q_idle, address_q_idle, critical_q_idle: Q rising in a cycle without a read | 0 | typical, and all five for critical | 0 | extracted columns and periphery, wires between them estimated |
| q_hold: CLK rising to Q falling | at least 0.5 ns | all five | 1.27 ns (fast_hot) to 2.62 ns (slow_cold) | extracted column and periphery |
| precharge_overlap: PRE_B on while RWL15 is above 10% of VDD | 0 ns | all five | 0 ns | extracted column and periphery |
| latch, write, decoder and clock function and measure rows | 0 errors, 0 missed measures | all five | 0 | extracted latches, write driver, decoders and clock driver |
| replica_margin_write, replica_margin_read | at least 0 ns | all five | 0.43 ns and 0.49 ns (fast_hot) | extracted clock driver, latches and decoders |
| latch_close: CLK falling to CLK_LATE falling | at most 3 ns | all five | 1.62 ns (slow_cold) | extracted clock driver, latches and decoders |
| precharge_off_margin: PRE_B off before RWL reaches 10% | at least 0 ns | all five | 0.079 ns (fast_hot) | extracted clock driver, latches and decoders, the 16 columns' gates and wiring as capacitors |
| march_latches, march_undefined_bits: latches and X or Z constant bits in the controller's Yosys netlist | 0 | one run | 0 | Yosys netlist |

The access and model benches of the same run give these figures at each corner. The access
time is the worst of five consecutive reads, and the model's is its delay over four reads,
with parameters measured on the extracted column and periphery. The read energy is the energy bench's circuit,
which the model bench runs at every corner; the energy bench itself runs only at the corners of
its rows.

| Corner | access_ns, transistors | access_ns, model | q_hold_ns | energy_fj |
|---|---|---|---|---|
| typical | 1.31 | 1.33 | 1.73 | 78.3 |
| slow_cold | 3.55 | 3.66 | 2.62 | 59.4 |
| fast_hot | 0.83 | 0.84 | 1.27 | 118.0 |
| fs_cold | 3.27 | 3.42 | 2.14 | 67.6 |
| sf_hot | 1.56 | 1.57 | 2.14 | 63.9 |

The read energy at fast_hot is limited by no row, because the swing and the column's leakage
over the period grow with the supply there. The slowest read is at slow_cold. At fs_cold and
slow_cold VS keeps part of its charge between reads and the stack's nfets are slow; with the
footer of 8/0.5, one of 30 mismatch samples read in 13.3 ns at fs_cold, and the footer of 16/0.5
brings the worst of 30 to 4.6 ns there and 4.6 ns at slow_cold (`make mismatch JOBS=4`, commit
e716acb; doc/crossings.rst).

The keeper-domino baseline (doc/baseline.rst) is driven, like the LISRF column beside it, from
the input latches, the clock driver and the read decoder, on the same PRE_B and RWL15, with its
read length set for equal access (0.68 um), all of them now extracted. LISRF reads in 1.32 ns
and the baseline in 1.31 ns at typical (-1.1 %). The LISRF column's bitline supply VDDB uses
0.611 of the baseline's precharge and keeper energy (33.3 fJ against 54.4 fJ), so the stretch
limit of 0.6 is missed by 0.011, after three recorded design attempts and two later fixes
(doc/energy.rst). The redraw that put REV_B on met3 for the read energy cost 0.5 fJ of VDDB and
moved the ratio from 0.604 to 0.611. On the whole column supplies the ratio is 0.764 (57.4 fJ
against 75.1 fJ), because the read-path cut-off that saves energy on VDDB spends most
of it on VDD. The review of the plan expected a ratio of 0.85 to 0.95 on the whole column.

The March C- controller's bench (doc/march.rst) detected 24 of the 26 cell faults that it
injects into the model's outputs, each with the right failing address. The two misses are
coupling faults between two bits of one word, which solid data backgrounds never expose, and
they stay listed in tests/cases/march_faults.txt. The routed controller (doc/flow.rst) has 220
cells (1,591.5 um² of cells on a 4,080 um² die), setup slack of 42.42 ns at the slow corner and
hold slack of 0.281 ns at the fast one.

The planted faults were caught in the same run: the swapped precharge and keeper-switch gates
(patched in the schematic and in the layout script) by read_energy at 1776 fJ, the keeper switch
with its gate on VSS (also patched in both) by model_energy at 105.1 fJ, the March element run
in the wrong address order by march_bench at 66 failures, and the footer gate left unstrapped
in the layout script by the LVS of signoff/leaves.toml.

The crossings of the specification's ranges and the access mismatch runs are outside CI and are
recorded in doc/crossings.rst. The read at fs_hot costs 81.0 fJ (`make crossings
CROSSING_BENCHES=energy JOBS=1`, commit 3c35371), over the 80 fJ of the other 1.62 V corners, and
stands on signoff/pending.
The standby transient at fast_cold now finishes, with a shunt that mends ngspice's operating point
there. The full array draws 5.9 nA at fast_cold and 2.8 nA at sf_cold, which meet both standby
rows (`signoff sim crossings/lisrf.toml standby --corner fast_cold -j 1`, and the same at
sf_cold, commit fd73929). These figures print below 0.01 uA, so the standby bench lists
current_ua as printed, without which `signoff sim` refuses them as seeming to lack their unit
prefix.

Run times in the 2b885c2 run, on eight cores: the spec check of signoff/leaves.toml 3.6
minutes, that of signoff/lisrf.toml 22.7 minutes and its faults check 3.0 minutes, the spec check
of signoff/lisrf2r.toml 7.7 minutes and its faults check 1.4 minutes, and the whole CI run 39
minutes (2357 s). The clock bench with the 16 columns' loads took 198 s alone at fast_hot, against
184 s before. In the ea795de run the same checks took 3.9, 25.5, 3.6, 12.4 and 1.6 minutes and
the whole run 48 minutes (2869 s). The extracted periphery made LISRF's spec check 2.7 minutes longer than in the
run of 57bd425 (22.8 minutes), and the drawn leaves' configuration, with its clock and decoder
benches at three corners, adds 4 minutes. The clock, decoder and variant clock benches now run
with KLU, which gave the same figures a quarter to a third faster, so the variant took 14.0
minutes against 14.6 before. The CI run of 7da1647 took 44 minutes, with the variant at 15.1
minutes, 6 seconds over the plan's 15, and that of 25a8926 42 minutes. In the run of 4bd4851, before the variant's access deck moved into
its model bench, the variant took 18 minutes ("Design failures"). Earlier CI runs on this
machine overran: that of 4d54a0c ended in an error after 89 minutes of the spec check of
signoff/lisrf.toml, with 48 of 150 sense runs and some decoder, clock and column_read runs past
their minutes keys, and that of 0ad9a3e failed after 74 minutes, before the variant's
configuration started. Since then the sense decks take their trip point from a slow ramp
instead of a DC sweep of operating points, and the full-array and dual-read benches run with KLU
and a 5 ns step limit. The sense deck's nominal margin at slow_cold moved from 376.92 to 375.13
mV with the ramp (`signoff sim signoff/lisrf.toml sense --corner slow_cold --samples 0 -j 1`, on
52b080c and on the ramp deck of 686c12f), and the worst of its 150 samples from 282.15 to 281.95
mV (sf_hot, the cba7dca run against the 435d993 run).

### Two-read variant

In the sign-off run above (`.ci/run` on a fresh clone of commit 2b885c2) signoff/lisrf2r.toml
ended in SIGNOFF OPEN. Every row was met but energy_per_port and model_energy_2r, which miss at
84.1 fJ and stand on signoff/pending. Its benches hold the variant's schematic column with the
estimated wire loads, bitline couplings and in-column PRE_B, REV_BA and REV_BB wiring of
netlist/loads2r.spice. The variant's column and clock driver are
not drawn and come from the schematic, while its decoders, latches and write drivers are
LISRF's drawn leaves, extracted. The model rows compare model/lisrf2r.sv in
Icarus with the access bench's deck, which the model bench (model2r) runs once a corner and
whose access, output hold, overlap and bitline capacitance it prints for the access rows.

| Row | Limit | Corner | Figure | Bench |
|---|---|---|---|---|
| dual_read_function: bits read on both ports, different words, the same word and inverse data, beside writes of a third word | at least 18 | all five | 18 at every corner | dual_read2r |
| dual_read_q_idle: Q high on an idle port or outside a read | 0 | all five | 0 | dual_read2r |
| energy_per_port: worse of one port reading a 1 beside the idle other and both ports reading a 1 of different words | at most 80 fJ | typical | 84.1 fJ (port B alone; port A alone 83.8, both 74.3 a port), missed | energy2r |
| access_every_corner_2r: fourth of four reads of each port, worse of the other port reading a 1 and holding a 1 | at most 10 ns | all five | 3.94 ns (slow_cold); 1.42 typical, 0.88 fast_hot, 3.74 fs_cold, 1.61 sf_hot | model2r (access deck) |
| q_hold_2r | at least 0.5 ns | all five | 1.23 ns (fast_hot) to 2.38 ns (slow_cold) | model2r (access deck) |
| precharge_overlap_2r | 0 ns | all five | 0 ns | model2r (access deck) |
| rbl_capacitance_2r: worse port, its bitline supply's charge over its swing | at most 18 fF | typical | 16.8 fF | model2r (access deck) |
| model_agreement_2r: model access against the transistors, worse port | at most 15% | all five | 4.29% (fs_cold, port A; B 4.13); A/B 2.65/2.51 typical, 3.75/3.63 slow_cold, 2.65/2.65 fast_hot, 2.21/2.09 sf_hot | model2r, model against the transistors |
| model_energy_2r: the model's read energy per port per read of a 1, worst of its three cases | at most 80 fJ | typical | 84.1 fJ (B alone; A alone 83.8, both 74.3 a port), missed | model2r, model from the energy deck |
| noise_margin_2r: port A's 15 unselected wordlines, port B discharging | at least 300 mV | fast_hot | 918 mV | noise2r |
| sense_margin_2r: both ports, 30 mismatch samples a corner | at least 150 mV | slow_cold, fs_cold, sf_hot | 187 mV (fs_cold, sample 20); worst at slow_cold 280, at sf_hot 261 | sense2r |
| sense_margin_2r_nominal | at least 150 mV | typical, fast_hot | 441 and 530 mV | sense2r |
| clock rows on the variant's loads (function, measures, replica margins, latch close) | as LISRF's | all five | 0 errors, 0 missed measures; replica margins at least 0.399 ns (write) and 0.444 ns (read), latch close at most 1.46 ns | clock2r |
| precharge_off_margin_2r | at least 0 ns | all five | 0.132 ns (fast_hot) | clock2r |

The variant's smallest margin is the sense margin at fs_cold: one of 30 samples (sample 20)
reads 187 mV, against 431 mV without mismatch (the nominal run of `signoff sim
signoff/lisrf2r.toml sense2r --corner fs_cold --samples 30 -j 6` on the decks of 435d993, whose
30 samples gave the same worst figure), where LISRF's column keeps 347 mV at the same corner.
In that sample port B's bitline evaluates to 0.82 V only (port A's to 0.58 V), against a trip
point of 1.006 V; which device's mismatch holds it up has not been looked into yet.

The access is slower with the other port holding its precharged 1 than with it reading a 1
(3.78 against 3.41 ns at slow_cold, access2r at commit a37589e), because the direct coupling
then loads the falling bitline. The ports read alike, since they are mirrors in the netlist.
The planted fault, which feeds the second read decoder from the first port's latched address,
took dual_read_function from 18 to 13 bits at every corner in the sign-off run.

The model's access is 2 to 4% slower than the transistors' at every corner. The whole gap is in
its middle term: C_RBL is the bitline supply's charge per volt over the full swing, and between
the wordline and the trip point the bitline gives up less charge per volt (15.2 against 16.8 fF
at typical), as "Timed model", section Two-read variant, works through. Both ports take the
parameters of the other port holding a 1, which the model's own equation makes the slower case.

With mismatch, the variant's access has a tail that LISRF's column did not show. The model
bench, which runs the access deck, was run with 30 fixed-seed mismatch samples at fs_cold
(`signoff sim signoff/lisrf2r.toml model2r --corner fs_cold --samples 30 -j 8`, on the decks of
25a8926, outside CI). Sample 2 reads port A in 10.84 ns on its fourth read with port B holding
a 1, over the 10 ns access limit, and the next worst are 6.18 and 6.10 ns, against 3.61 ns
without mismatch. In that sample port A's row-15 read stack conducts about half its nominal
current (1.0 against 2.0 uA, 2 to 6 ns into the read). Which of the access device, the read
device and the footer is the weak one has not been separated, and no design change has been
tried yet, so the item stands on signoff/pending (variant_access_mismatch). No row of the
specification takes access with mismatch; LISRF's own 30 samples read in at most 4.6 ns at
fs_cold. In samples 9 and 18 the model bench stopped, because the restore switched before the
bitline reached the trip point that the trip deck gave for the same sample (port A of sample 9:
switched at 0.955 V, trip deck 0.926 V). Their reads completed within 6 ns.

The whole 16 by 16 variant runs outside CI with `make array2r` (the guide "Two-read variant",
section Full pattern). One run at commit 4c471a5, on the schematic, read 1024 of 1024 bits right
on each port with a checkerboard and its inverse, on different words and on the same word, each
read cycle beside a write of a third word, with no output rising outside a read, at a mean VDD
power of 40.17 uW. The pattern writes in every cycle and reads on both ports in 64 of its 80, so
that power is not comparable with LISRF's array power.

## Using it

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with
numpy, matplotlib and pytest. The project also needs `signoff`, the sign-off tool of this design
flow, on the PATH. Its last line gives the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

On a fresh machine, two commands do the work:

| command | what it does |
|---|---|
| `make array` | netlists the cells, draws the column and runs the full-array checkerboard at typical, printing bits_correct, q_idle_errors and power_uw |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing and calls `make check`. While you work, `make sim BENCH=noise
CORNER=fast_hot` runs one bench at one corner. These targets run outside CI:

| command | what it does |
|---|---|
| `make layout` | draws every leaf with its script under layout/ into build/layout |
| `make picture` | redraws the leaves' pictures in doc/ (column_layout.png and the others) |
| `make crossings JOBS=5` | runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make energy-parts CORNER=typical` | splits a read of a 1 into its parts on the schematic column (doc/energy.rst) |
| `make mismatch JOBS=4` | runs the access bench with 30 fixed-seed mismatch samples at slow_cold and fs_cold |
| `make model CORNER=fs_cold` | runs the model bench at one corner (doc/model.rst) |
| `make model2r CORNER=fs_cold` | runs the two-read variant's model bench, with its access deck, at one corner (doc/model.rst) |
| `make array2r` | runs the two-read variant's full 16 by 16 pattern at typical, about half an hour on one core (Two-read variant, section Full pattern) |
| `make march` | runs the March C- controller's bench and reset test in Icarus (doc/march.rst) |
| `make flow` | takes the controller through the OpenROAD flow in build/flow (doc/flow.rst) |
| `make flow-picture` | runs the flow and redraws doc/controller_layout.png |
| `make datasheet RUN=build/signoff/lisrf RUN2R=build/signoff/lisrf2r` | types out the datasheet's tables and plots from sign-off runs of LISRF and of the two-read variant |

The variant's benches run the same way with its configuration, for example `make sim
CONFIG=signoff/lisrf2r.toml BENCH=model2r CORNER=fs_cold`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, netlisted into build/cells by `make cells` |
| netlist/ | the column and the keeper-domino baseline column (hand-written SPICE), and the array, top cell, critical-path circuit and load estimates typed out by scripts/make_netlists.py; the variant's column2r and its load estimates (loads2r.spice), and its periphery, array and top cell typed out by scripts/make_netlists2r.py |
| layout/ | the Magic Tcl scripts that draw the leaves (column, row decoder, write driver, input latch, clock driver), their shared drawing procedures, and the script that pictures a layout (a leaf or the routed controller) |
| bench/ | ngspice benches, the model and March testbenches and the march bench's script. array, address, critical and standby are typed out by scripts/make_benches.py. The variant's benches end in 2r, and dual_read2r and array2r are typed out by scripts/make_benches2r.py |
| model/ | the timed SystemVerilog models of the macro and of the two-read variant |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's OpenROAD flow settings, constraints and script |
| measure/ | Python energy and timing measurements that read ngspice raw files, run as bench post commands, and the model bench |
| tests/ | pytest tests of the measurements, their cases, and the planted faults |
| signoff/ | the sign-off configurations (lisrf.toml of kind models, leaves.toml of kind analog for the drawn leaves, lisrf2r.toml of kind models for the two-read variant), the locked limits and the pending list |
| crossings/ | the configuration of the crossing, mismatch and energy-parts runs, outside CI |
| full_array/ | the configuration of the two-read variant's full-pattern run, outside CI |
| doc/ | the datasheet, the model, controller and flow guides, the read energy and its design attempts, design review, design failures, the drawn leaves, the baseline, the crossings, the periphery guide and the two-read variant |
| scripts/ | the generators of the decoder schematic, the baseline bitcell, the regular netlists and benches, and the datasheet's tables and plots |

The row decoder schematic is generated by scripts/make_row_decoder.py, and the baseline's bitcell
by scripts/make_baseline_bitcell.py from the LISRF bitcell.

## Open items

signoff/pending lists every open item with its reason, and CI prints it. It holds the missed
stretch row energy_ratio (0.611 against 0.6), one tool item (the pattern benches that cannot run
on the schematic column), the variant's access tail with mismatch at fs_cold (10.84 ns in 1 of
30 samples), which no row takes, the variant's read energy (energy_per_port and model_energy_2r,
84.1 fJ against 80 fJ at typical, on estimates of its undrawn column), and the read at the fs_hot
crossing (81.0 fJ against the 80 fJ of the other 1.62 V corners). Every other row of the
specification is built and met, and the datasheet lists the same items. The variant's
configuration took 9.1 minutes in the last CI run, against the plan's 15 (see Results). Every leaf of LISRF is drawn and
extracted into its benches, but the leaves are not yet placed into one macro, so the macro's
area, its LEF and a row on the whole extracted macro are still to come. The variant's column and
clock driver are not drawn, so its rows hold them as schematics.

The column_read bench's one row is rbl_capacitance; its other figures are printed for design
work. The stability and start-up rows of the sign-off do not apply: the macro has no feedback
amplifier and no self-biased block, the keeper loop is a latch and VS is biased by the read
current itself.
