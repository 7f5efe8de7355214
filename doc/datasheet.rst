LISRF datasheet
===============

LISRF is a register file of 16 words by 16 bits with one write port and one read port, for the
line buffers of a low-power image sensor on SKY130. A read and a write of two different words can
share a cycle. Each read bitline (RBL) is a 16-input dynamic OR with reduced-swing evaluation:
the read stacks of a column return to a shared read-source node (VS), which a diode-connected
nfet_01v8_lvt footer holds above ground while the read current flows. RBL therefore falls
towards VS, and a high-skewed sense-restore inverter gives Q its full swing. Once Q has risen, a
switch under the footer diode opens, so RBL stops a little below the trip point. The precharge
and keeper draw from a bitline supply of their own, VDDB, so that the bitline's energy can be
metered apart. A read of a stored 1 costs 78.3 fJ per column at typical on the extracted column
and periphery, 33.3 fJ of it on VDDB, against the 80 fJ that the specification allows.

The macro is built at transistor level. Every leaf (the bit column, the row decoder, the write
driver, the input latch and the clock driver) is drawn and extracted, and the benches join the
extracted leaves with estimates of the wires that cross the array. The leaves are not yet placed
into one macro. A timed SystemVerilog model, model/lisrf.sv, stands in for the macro in logic
simulation. A March C- self-test controller comes with it.

Block diagram
-------------

.. code-block:: text

    CLK --> clock_driver --CLK_LATE--> 26 input latches <-- RE RA[3:0] WE WA[3:0] D[15:0]
               |  PRE_B, REV_B               |
               |             latched RE, RA  |  latched WE, WA      latched D[i]
               |             read decoder    |  write decoder       write driver
               |               RWL[15:0]     |    WWL[15:0]         |  WBL, WBLB
               v                             v                      v
            16 columns: 16 bitcells, precharge and keeper, footer on VS, sense-restore --> Q[i]

Each column holds 16 bitcells, one precharge cell with the keeper, one footer and one
sense-restore stage. The sense-restore stage also drives Q_B, the complement of Q, which opens the
footer's switch and so cuts both the read path and the restore's pull-down until the next
precharge. The clock driver makes the precharge enable (PRE_B), the footer's read
enable (REV_B) and CLK_LATE, a copy of CLK delayed through a replica of the wordline turn-off
path, on which the input latches open.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, 10 MHz. The array precharges while CLK is high and evaluates while it is low
   * - RE
     - input
     - read enable, active high
   * - RA[3:0]
     - input
     - read address
   * - WE
     - input
     - write enable, active high
   * - WA[3:0]
     - input
     - write address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data. Low outside a read, and low through a read of a stored 0. Access, output hold
       and read energy are given with each Q driving one sky130_fd_sc_hd__dfxtp_1 D pin and no
       wire.
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground

Operation
---------

You launch every input on the rising edge of CLK. The input latches are transparent while
CLK_LATE is high and close shortly after CLK falls, so the inputs must be stable from 2 ns
before the falling edge until 3 ns after it. Outside that window they may change at any time.

While CLK is high, every RBL is precharged to VDD and Q is low. When CLK falls, the read
decoder raises the wordline of RA if RE is high, and the write decoder raises the wordline of WA
if WE is high. In a read, each column whose selected cell stores a 1 discharges RBL towards VS,
and its sense-restore stage drives Q high after the access time. A stored 0 leaves RBL high and
Q low. In a write, the write drivers put D on the write bitlines and the selected word takes it
during the low phase. When CLK rises again, the wordlines turn off, precharge starts, and Q
returns low after the output hold time. Sample Q on the rising edge that ends the read cycle.

.. code-block:: text

                  |<------------------------- 100 ns ------------------------->|
                     precharge                           evaluation
                  +----------------------------+                               +------
    CLK   --------+                            +-------------------------------+

    inputs =======X============================================================X======
                launch              |<- 2 ns ->:<- 3 ns ->|                  launch

                                                            +----------------------+
    Q     --------------------------------------------------+                      +--
                                               |<- access ->|                  |   |
                                                                           output hold

The drawing shows a read of a stored 1. Q rises after the access time and falls after the
output hold, once CLK has risen. The notes in the table give the worst figures of the CI run of
2b885c2 (see Results), with every leaf extracted.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Timing parameter
     - Min
     - Max
     - Note
   * - CLK period
     - 100 ns
     -
     - 10 MHz, 50% duty cycle
   * - input setup, stable before CLK falls
     - 2 ns
     -
     - the latches close 0.78 to 1.62 ns after CLK falls (row latch_close)
   * - input hold, stable after CLK falls
     - 3 ns
     -
     -
   * - access time, CLK falling to Q rising
     -
     - 10 ns
     - at most 3.55 ns at the five corners (slow_cold, row read_access_every_corner)
   * - output hold, CLK rising to Q falling
     - 0.5 ns
     -
     - at least 1.27 ns at the five corners (fast_hot, row q_hold)

A read of the word that is being written in the same cycle is undefined, and the model returns
X on Q for it. A read and a write of two different words in one cycle are defined, and the
benches run them together.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - supply VDD
     - 1.62 V to 1.98 V, 1.8 V nominal
   * - temperature
     - -20 C to 85 C
   * - clock
     - 10 MHz from the system, with real edges (the benches drive CLK through a
       sky130_fd_sc_hd__clkbuf_4)
   * - trim
     - none

The sign-off corners are these. The kit's fs section is a slow nfet with a fast pfet, and its
sf section the reverse.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - fs_cold
     - fs
     - 1.62 V
     - -20 C
     - typical
   * - sf_hot
     - sf
     - 1.62 V
     - 85 C
     - typical

The crossings of these ranges are run once outside the sign-off (see "Corner crossings and
mismatch"). At the two cold crossings, fast_cold (ff, 1.98 V) and sf_cold (sf, 1.62 V), both at
-20 C, the full array draws 5.9 nA and 2.8 nA in standby, against the 8 uA limit (``signoff sim
crossings/lisrf.toml standby --corner fast_cold -j 1`` and the same at sf_cold, commit fd73929,
full array as transistors with every column extracted).

Results
-------

Every figure in this section comes from one sign-off run, ``.ci/run`` on a fresh clone of commit
2b885c2, which ended in SIGNOFF PASS for signoff/leaves.toml and signoff/lisrf.toml. The source
column says what the bench simulates. "Extracted column and periphery" means the leaves drawn in
Magic and extracted with capacitance, joined by estimated wire loads for the wires that cross the
array. "Schematic" means transistor netlists with junction areas and estimated wire loads. "Model" means model/lisrf.sv in Icarus. The
sign-off tool labels every figure of this configuration "on the schematic", whichever column a deck
holds. The table is typed out from the run's own table by ``make datasheet``.

.. include:: datasheet_rows.rst

energy_ratio is a stretch row, which is printed and gates nothing. It is missed by 0.011 (see
Baseline below).

Access time and read energy at every corner
-------------------------------------------

The model bench measures the model's parameters at each corner from block runs on the fourth of
four consecutive reads, runs the model in Icarus, and compares its access time with the access
circuit's worst of five reads at the same corner. The read energy is the energy bench's figure at
that corner, which the model uses as its energy per bit read as 1. doc/model.rst describes each
parameter.

.. include:: datasheet_corners.rst

.. image:: corner_figures.png

The read energy at fast_hot (1.98 V) is above 80 fJ. The specification's energy row is set at
typical, and the project's own row at the three 1.62 V corners, so no row limits it there. The
swing and the column's leakage over the period both grow with the supply.

The waveforms below are RBL, VS and Q in the column read bench of the same run at typical, on
the extracted column, for a read of a stored 1 and of a stored 0. The bench drives RWL15 and
RWL14 from sky130_fd_sc_hd buffers rather than from the decoder.

.. image:: read_waveforms.png

Output hold
-----------

Q stays high for at least the output hold after CLK rises, because precharge starts only after
the wordlines are off. The row q_hold holds the transistors to 0.5 ns at every corner, and the
controller's flow constrains Q's hold to 0.5 ns. The access bench measures 1.27 ns at fast_hot
and up to 2.62 ns at slow_cold.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Area
     - Source
   * - bitcell
     - 10.93 um² (6.43 um by 1.70 um)
     - drawn column, layout/column.tcl
   * - column (16 bitcells, precharge, footer, sense-restore)
     - 232.83 um² (6.43 um by 36.21 um)
     - drawn column, Magic's bounding box
   * - 16 columns abutted
     - 3,726 um² (102.9 um by 36.21 um)
     - column pitch times 16
   * - row decoder (16 wordline slices and the foot), two of them
     - 503.46 um² each (13.75 um by 36.62 um)
     - drawn, layout/row_decoder.tcl, Magic's bounding box
   * - write driver, 16 of them
     - 29.84 um² each (6.43 um by 4.64 um)
     - drawn, layout/write_driver.tcl
   * - input latch, 26 of them
     - 27.07 um² each (6.43 um by 4.21 um)
     - drawn, layout/input_latch.tcl
   * - clock driver
     - 217.60 um² (13.20 um by 16.49 um)
     - drawn, layout/clock_driver.tcl
   * - every leaf of the macro, added up
     - 6,131 um² (23.9 um² a bit)
     - the bounding boxes above, with no straps or spacing
   * - March C- controller, placed and routed
     - 1,591.5 um² of cells, 4,080 um² die
     - OpenROAD flow, doc/flow.rst

Every leaf is drawn, but the leaves are not placed into one macro yet, so the macro's own area,
with its straps and rails, is not known. The leaves alone add up to 6,131 um², against the plan's
budget of about 5,000 um² with the straps. The two decoders take 1,007 um², twice the plan's
estimate, because each slice of 1.70 um by 13.75 um holds a NOR3 and a two-inverter driver whose
last pfet is 3 um wide, and the latches take 704 um².

.. image:: column_layout.png
   :width: 480

Baseline
--------

The keeper-domino baseline (doc/baseline.rst) is a conventional column built from the LISRF
bitcell, with its read sources on ground, lengthened read devices that give it the LISRF access
time at typical, and a keeper at a ratio of 0.2. Its precharge and keeper draw from a bitline
supply of their own, as in the LISRF column. The bench drives the LISRF column from the input
latches, the clock driver and the read decoder, and the baseline from the same PRE_B and RWL15,
with the baseline's read length set to 0.68 um for equal access. In the sign-off run above the
LISRF column read in 1.32 ns and the baseline in 1.31 ns at typical (-1.1 %), and the LISRF
column's bitline supply used 0.611 of the baseline's precharge and keeper energy (33.3 fJ against
54.4 fJ), so the stretch goal of 0.6 is missed by 0.011. On the whole column supplies the ratio
is 0.764 (57.4 fJ against 75.1 fJ),
because the read-path cut-off that saves energy on VDDB spends most of it on VDD (see "Read
energy"). The LISRF column and the periphery are extracted there and the baseline is a
schematic.

Self-test controller
--------------------

rtl/march_controller.sv runs March C- (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0) over
the 16 words with solid data backgrounds, one operation a cycle, and reports done, fail and the
first failing address. It takes 160 cycles after reset. Its bench around the model detects 24 of
26 injected cell faults. The two it misses are coupling faults between two bits of one word,
which solid backgrounds never expose. doc/march.rst has the ports and the fault table, and
doc/flow.rst the controller's OpenROAD flow with sky130_fd_sc_hd.

Two-read variant (lisrf2r)
--------------------------

lisrf2r is LISRF with a second read port on the same reduced-swing bitline scheme, built from
LISRF's leaf cells. Its bitcell (bitcell2r) is the LISRF bitcell with a second read stack on RWLB,
RBLB and VSB, and each port of a column has a precharge and keeper on a bitline supply of its own,
a footer with its own switch and a sense-restore stage. A read on one port therefore never cuts or
resets the read path of the other. The clock driver (clock_driver2r) adds the footer enable REV_BB
of port B and drives the precharge devices of both ports from PRE_B, and a second read decoder
serves port B. The variant is judged in its own configuration, signoff/lisrf2r.toml, at LISRF's
five corners, and LISRF's cells, netlists and rows do not depend on it. The variant's own guide,
"Two-read variant", describes its circuit and its wire estimates.

.. code-block:: text

    CLK --> clock_driver2r --CLK_LATE--> 31 input latches <-- REA RAA REB RAB WE WA D[15:0]
               |  PRE_B, REV_BA, REV_BB
               |   read decoder A   read decoder B   write decoder   write driver
               |     RWLA[15:0]       RWLB[15:0]       WWL[15:0]       WBL, WBLB
               v
            16 columns: 16 bitcell2r --RBLA--> precharge, footer on VSA, sense-restore --> QA[i]
                                     --RBLB--> precharge, footer on VSB, sense-restore --> QB[i]

Ports of the variant
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - REA
     - input
     - read enable of port A, active high
   * - RAA[3:0]
     - input
     - read address of port A
   * - QA[15:0]
     - output
     - read data of port A. Low outside a read, and low through a read of a stored 0
   * - REB
     - input
     - read enable of port B, active high
   * - RAB[3:0]
     - input
     - read address of port B
   * - QB[15:0]
     - output
     - read data of port B, as QA
   * - CLK
     - input
     - clock, as in LISRF
   * - WE, WA[3:0], D[15:0]
     - input
     - write enable, address and data, as in LISRF
   * - VDD, VSS
     - supply
     - as in LISRF

Timing of the variant
~~~~~~~~~~~~~~~~~~~~~

Both ports follow LISRF's cycle. While CLK is high, both read bitlines of every column are
precharged and QA and QB are low. When CLK falls, read decoder A raises the wordline of RAA if REA
is high, read decoder B raises the wordline of RAB if REB is high, and the write decoder raises
the wordline of WA if WE is high. Both ports then evaluate while CLK is low, each on its own
bitline, and a port whose word holds a 1 drives its Q high after the access time. You launch
every input on the rising edge of CLK and keep it stable for LISRF's setup and hold (see
Operation), since all 31 inputs pass latches on CLK_LATE. Sample QA and QB on the rising edge that
ends the read cycle. The access time and output hold of LISRF's timing table apply to each port.

Both ports can read any two words in one cycle, the same word included, beside a write of a third
word. A read of the word that is being written in the same cycle is undefined on either port.

Note that RBLA and RBLB run side by side, so a falling bitline is slowest when the other port
holds its precharged level, which it does while it reads a 0 or is idle. The access row takes the
worse of that case and both ports reading a 1.

Results of the variant
~~~~~~~~~~~~~~~~~~~~~~

Every figure in the two tables below comes from the CI run of commit 2b885c2 (``.ci/run`` on a
fresh clone), in which ``signoff run signoff/lisrf2r.toml`` ended in SIGNOFF OPEN with 16 of 18
rows and 1 of 1 planted fault: energy_per_port and model_energy_2r miss at 84.1 fJ and stand on
signoff/pending. The variant's column and clock driver are not drawn, so they are schematics in
its benches. Every bench that holds the column simulates its netlist with the bitcell2r schematic
and the wire estimates, bitline couplings and in-column clock wiring of the guide "Two-read
variant", and the decoders, latches and write drivers are LISRF's drawn leaves, extracted. The
clock bench holds no column, only the array's precharge and restore gates and the in-column
clock wiring as loads on the clock driver. The rows table is
typed out from the run's report by ``make datasheet``.

.. include:: datasheet_rows2r.rst

The model bench, which runs the access bench's deck, and the energy bench of the same run give
these figures at each corner. Each access is the fourth of four consecutive reads of the port,
and the output hold is the worse of QA and QB. The energy bench runs only at typical, the corner
of its row. The model's access comes from model/lisrf2r.sv in Icarus, and its error is taken
against the worse of the port's two transistor cases.

.. include:: datasheet_corners2r.rst

Read energy per port
~~~~~~~~~~~~~~~~~~~~

The energy bench reads a stored 1 on port A beside an idle port B, then on port B beside an idle
port A, then on both ports from two different words in one cycle. Each case counts the column's
VDD, both bitline supplies and the column's sixteenth of the charge on PRE_B and on the reading
port's footer enable. When both ports read, the sum is split evenly between them. The figures are
the energy2r log at typical of the CI run of 2b885c2, on the schematic column with its wire
estimates and the extracted decoders and latches.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Energy per port per read of a 1
     - Of it on the bitline supply
   * - port A reading, port B idle
     - 83.8 fJ
     - 37.5 fJ on VDDBA
   * - port B reading, port A idle
     - 84.1 fJ
     - 38.0 fJ on VDDBB
   * - both ports reading different words
     - 74.3 fJ
     - 35.0 fJ on VDDBA, 34.6 fJ on VDDBB

The row energy_per_port holds the worst of the three cases to 80 fJ, and it is missed by 4.1 fJ.
Of a read on port A alone, 28.2 fJ is the column's shares of PRE_B and REV_BA, which carry 16
columns' in-column wiring scaled from the drawn LISRF column and the 20 fF wire estimate
c_clock_wire2r each. A read costs less per port
when both ports read, because the column's own supply and its share of PRE_B are split over two
reads, and the coupling between the two bitlines carries no charge while both fall together.

Both ports reading
~~~~~~~~~~~~~~~~~~

The plot shows the access bench at typical over cycles 3 to 5, and the first nanoseconds of
cycles 4 and 5. In cycles 3 and 4 both ports read row 15, which holds a 1, so RBLA and RBLB fall
together and QA and QB rise together. In cycle 5 port A reads row 15 and port B reads row 14,
which holds a 0. RWLB15 then stays low, RBLB falls by 0.15 V through its coupling to the falling
RBLA and holds there, and QB stays low.

.. figure:: dual_read_waveforms.png

   The variant's access bench deck at typical, on the schematic column, as the model bench ran it
   in the CI run of 2b885c2 (its raw file spec/model2r/typical/access2r.raw).

Timed model of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~~

model/lisrf2r.sv is the variant's timed model, with LISRF's equation for each port and a parameter
set per port (see "Timed model", section Two-read variant). Its model bench takes every parameter
at each corner in the access bench's own circuit, each port on its own bitline supply, and compares
the model's access of each port in Icarus with the transistors'. The per-corner table above gives
both ports' model access and error where the run held the model bench. A port that reads the word
being written in the same cycle returns X, and the other port still returns its word. The model
counts E_READ_BOTH for a column read as 1 on both ports, which the energy bench measures with the
ports on different words. The same word read on both ports was not metered apart.

Full 16 by 16 pattern
~~~~~~~~~~~~~~~~~~~~~

``make array2r`` runs the whole variant at typical, outside CI: a checkerboard written into all
16 words, then read on both ports, first on different words and then on the same word, each read
cycle beside a write of a third word, and the same with the inverse checkerboard (80 cycles).
One run at commit 4c471a5, on the schematic, read 1024 of 1024 bits right on port A and 1024 of
1024 on port B, with no output rising outside a read (q_idle_errors 0), at a mean VDD power of
40.17 uW. That power is for a write in every cycle and reads on both ports in 64 of the 80
cycles, so it is not comparable with LISRF's array power. The guide "Two-read variant", section
Full pattern, gives the cycle table.

Open items
----------

* energy_ratio (stretch) is 0.611 against 0.6 at typical (see "Read energy").
* The read energy at typical is 78.3 fJ against an aim of 55 fJ, which gates nothing
  (doc/energy.rst).
* At the fs_hot crossing (fs, 1.62 V, 85 C), outside CI, a read costs 81.0 fJ, over the 80 fJ
  that the other 1.62 V corners are held to (doc/crossings.rst).
* The variant's read energy per port is 84.1 fJ at typical, over its 80 fJ row, on estimates of
  its undrawn column (see "Read energy per port").
* The generated array, address, critical and standby benches run on the extracted column only,
  because ``signoff sim --schematic`` does not rename their flat cell nodes.
* With 30 mismatch samples at fs_cold, one sample reads the variant's port A in 10.84 ns, over
  the 10 ns access limit, which no row takes with mismatch (see "Design failures"). Without
  mismatch the variant's access is at most 3.94 ns.
* Every leaf is drawn, but the leaves are not placed into one macro yet, so the macro's area
  (beyond the sum of its leaves), its LEF and an access on the whole extracted macro are not
  known. The two-read variant's column and clock driver are not drawn.
* No Liberty view is made. The macro is judged by its transistor benches and the model.

Regenerating this datasheet
---------------------------

The included tables and the plots are made from the folders of sign-off runs of both
configurations by ``make datasheet RUN=build/signoff/lisrf RUN2R=build/signoff/lisrf2r``, which
runs scripts/make_results_table.py, scripts/make_plots.py and layout/picture.py. ``make
picture`` redraws the leaves' pictures from their layout scripts.
