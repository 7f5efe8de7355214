Read energy
===========

A read of a stored 1 costs energy on three supplies. The bitline supply VDDB feeds only the
precharge device and the keeper, so it carries the recharge of RBL after the read. The column's
VDD feeds the bitcells, the sense-restore stage and its Q_B inverter. The clock driver charges
PRE_B and REV_B for all 16 columns, and a column is given one sixteenth of that charge. The
energy bench (bench/energy.sp) drives RWL15 from the real read decoder and PRE_B and REV_B from
the real clock driver, and meters each supply over one period from the second falling clock edge.
The other 15 columns hang on PRE_B and REV_B as the array has them: their precharge and
sense-restore cells, and beside them the PRE_B and REV_B wiring of a drawn column.

============ ==========================================================================
Figure       Meaning
============ ==========================================================================
energy_fj    VDD and VDDB of the column, plus one sixteenth of the PRE_B and REV_B charge
bitline_fj   VDDB alone: the RBL recharge and the keeper
column_fj    VDD and VDDB of the column, without the clock driver's shares
============ ==========================================================================

The rows read_energy (at most 80 fJ at typical), read_energy_low_supply (80 fJ at slow_cold,
fs_cold and sf_hot) and model_energy hold energy_fj. The stretch row energy_ratio holds the
bitline energy against the keeper-domino baseline (see doc/baseline.rst).

The column as drawn reads a 1 for 78.3 fJ at typical on the extracted column and periphery,
57.4 fJ of it on the column's own supplies (33.3 fJ on VDDB) and 21.0 fJ in the PRE_B and REV_B
shares (CI run of 2b885c2). The steps after the design attempts were taken on the energy bench as
it was then, whose other 15 columns carried their gates on PRE_B and REV_B but none of their
wiring, each on the extracted column at typical:

============================================================ ========= ===========
Column                                                       energy_fj bitline_fj
============================================================ ========= ===========
before the read-path cut-off, redrawn with VDDB (4a5b0a7)    68.7      39.2
cut-off, the third attempt as drawn (bcafb18)                68.8      31.7
always-on nfet under the restore's pull-down (edf8d81)       70.8      32.7
footer 16/0.5 and REV_B with precharge (e716acb)             68.3      32.8
============================================================ ========= ===========

The last two steps mend rows that the column had missed under mismatch (design failures "Sense
margin at sf_hot under mismatch" and "Slow read under mismatch at fs_cold"). The aim of 55 fJ
at typical is missed by 23.3 fJ. That aim gates nothing.

Clock shares
------------

A column is given one sixteenth of the charge that the clock driver puts on PRE_B and on REV_B.
Per column those nets carry the precharge device's gate, the header's and the reset's gates and
the drawn column's wiring, 1.39 fF on PRE_B and 1.55 fF on REV_B. The energy bench puts 15
columns' worth of that wiring beside the 15 schematic cells (c_column_pre_b, c_column_rev_b and
c_column_clock_couple in netlist/loads.spice, from the column's extraction), and the 15 fF wire
estimate c_clock_wire on each net. At typical the clock driver charges PRE_B with 84.0 fC and
REV_B with 102.3 fC a cycle (`signoff sim signoff/lisrf.toml energy --corner typical -j 1` at
commit 3291695, the charges read from its raw file with measure/energy.py).

PRE_B and REV_B switch in opposite directions at both clock edges, so each fF between them
costs twice as much as a fF to a quiet net. Side by side on met1 they shared 0.76 fF in each
column. REV_B now crosses the column on met3 and PRE_B on a minimum met1 track, and they share
0.085 fF (the layout document, section Column, Wires).

Where the energy goes
---------------------

The energy_parts bench splits a read of a 1 into parts that you can act on. It runs the energy
bench's circuit on the schematic column, where every device can be reached, with ammeters put in
series with the precharge and keeper sources, the restore's header, its pull-down and its
output, and the Q_B inverter. It runs outside CI, from the crossings configuration, with ``make energy-parts CORNER=typical``,
which is::

    signoff sim crossings/lisrf.toml energy_parts --schematic --at column_wire_scale=1 --corner typical

``--at column_wire_scale=1`` puts back the RBL and VS wire estimates that the extracted column
otherwise carries. Figures are in fJ, at typical, on the schematic column.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 29

   * - Part
     - before the cut-off (commit 0042a53)
     - cut-off (commit bcafb18)
     - as drawn (commit e716acb)
     - measured as
   * - RBL recharge
     - 38.05
     - 29.11
     - 30.34
     - VDDB through the precharge device
   * - keeper
     - 0.33
     - 0.36
     - 0.33
     - VDDB through the keeper's diode device
   * - Q and its load
     - 5.57
     - 8.86
     - 8.90
     - the charge that the restore drives into Q (keeper switch gate, Q_B inverter,
       flip-flop D pin), times VDD
   * - restore through-current while Q is held high
     - 0.32
     - -0.12
     - -0.09
     - the pull-down's charge from Q rising to the end of evaluation, times VDD
   * - rest of the restore
     - 9.45
     - 6.56
     - 4.06
     - the header's energy less the two above: the crowbar while RBL passes the trip point
       and the restore's own drains
   * - Q_B inverter
     - none
     - 4.14
     - 4.52
     - VDD through the inverter's pfet
   * - bitcells' leakage
     - 0.08
     - 0.05
     - 0.07
     - the rest of the column's VDD
   * - PRE_B share
     - 4.61
     - 4.60
     - 4.60
     - one sixteenth of the PRE_B charge
   * - REV_B share
     - 6.14
     - 6.32
     - 6.33
     - one sixteenth of the REV_B charge
   * - energy_fj
     - 64.55
     - 59.88
     - 59.07
     - the sum, equal to the energy bench on the same column

The parts of commit e716acb are from `make energy-parts CORNER=typical` on that commit. The
always-on nfet (commit edf8d81) moved no part by more than 0.7 fJ on the schematic column. The
wider footer holds RBL 30 mV lower (V_low 0.49 V against 0.52 V) and adds 0.7 fJ to the RBL
recharge, and REV_B rising with precharge takes 1.9 fJ off the rest of the restore.

The RBL recharge is the largest part. Q and its load are the next, and the cut-off made them
larger, because Q now also drives the Q_B inverter. The restore's crowbar grows where RBL falls
slowly: at fs_cold the rest of the restore was 18.8 fJ of a 60.6 fJ read at commit bcafb18, and before the cut-off
it was 27.4 fJ of 74.6 fJ. The bitcells leak 12.1 fJ over a period at fs_hot and 11.7 fJ at
fast_hot, against 0.05 fJ at typical.

Extracted column against the schematic
--------------------------------------

The extracted column cannot be split by device, but its supplies can. At typical:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Supply
     - schematic, before the cut-off
     - extracted, before the cut-off
     - schematic, cut-off (bcafb18)
     - extracted, cut-off (bcafb18)
     - schematic, as drawn (e716acb)
     - extracted, as drawn (e716acb)
   * - VDDB (bitline_fj)
     - 38.38
     - 39.20
     - 29.47
     - 31.66
     - 30.67
     - 32.82
   * - VDD of the column
     - 15.42
     - 17.73
     - 19.49
     - 25.16
     - 17.46
     - 23.56
   * - PRE_B and REV_B shares
     - 10.75
     - 11.74
     - 10.92
     - 11.94
     - 10.94
     - 11.94
   * - energy_fj
     - 64.55
     - 68.67
     - 59.88
     - 68.76
     - 59.07
     - 68.32

The extraction adds 0.8 fJ on VDDB before the cut-off and 2.2 fJ after it. After the cut RBL
and VS share charge through the open stack, and VS carries 9.6 fF of extracted wiring against
the 5 fF estimate, so RBL ends lower on the extracted column: the column_read bench gives a
V_low of 0.51 V there against 0.57 V on the schematic. The extraction adds 2.3 fJ on VDD before
the cut-off and 5.7 fJ after it. That is the wiring on Q, Q_B and FOOT, which the schematic does
not estimate. The clock shares grow by about 1 fJ in both, from the wiring of PRE_B and REV_B inside
the column. So on the extracted column the cut-off moved about 7.5 fJ from VDDB to VDD and the
clock, and the whole read costs the same as before.

The always-on nfet under the pull-down (commit edf8d81) cost nothing on the schematic column but 2.0 fJ on the
extracted one, 1.0 fJ on VDDB and 1.0 fJ on VDD. Two things were read to find where. First, the
coupling capacitances of the two extracted columns: to reach the pull-down's second strip, Q and
RBL now run side by side for longer, and the coupling of Q to RBL grew from 0.13 to 0.21 fF, of
Q to VS from 0.07 to 0.22 fF and of RBL to VDD from 0.32 to 0.43 fF. RBL rises by 1.3 V while
Q falls by 1.8 V at the start of the precharge, so the larger coupling draws more charge from
VDDB then. Second, copies of the energy deck at typical were run with each extracted column and
with RBL, Q, Q_B, FOOT and VS saved: on the new column RBL ends the read 14 mV lower, and most
of the extra VDD energy is spent at the precharge edge, while FOOT is reset and Q falls. In the
same deck with the always-on nfet's length edited to 0.5 um in the extracted netlist (not
drawn), the read cost 0.9 fJ less, 0.7 fJ of it on VDD, most likely the charge that the long
gate's channel takes from VDD each time FOOT is reset.
The 1 um length was kept, because it is the length whose sense margin under mismatch was run
(design failure "Sense margin at sf_hot under mismatch"). The next step (commit e716acb) won
the 2 fJ back: the footer of twice the width costs about 0.7 fJ on VDDB, and REV_B, which now
rises with precharge instead of with CLK, no longer lets the FOOT reset drain RBL through the
read stack while the wordline is still on. That saves about as much on VDDB and 2.5 fJ on VDD.

Bitline energy against the baseline
-----------------------------------

The baseline bench (doc/baseline.rst) meters the bitline supply of each column and the rest of
each column apart. It prints energy_ratio, the LISRF column's VDDB energy over the baseline's
precharge and keeper energy at equal access time, and beside it both whole-column energies and
their ratio (column_energy_ratio), so that a ratio gained by moving energy out of VDDB shows.

=================================== ================= =================== ===================
Design                              energy_ratio      column_energy_ratio access_mismatch_pct
=================================== ================= =================== ===================
before the cut-off, extracted       0.712 (39.4/55.4) 0.751 (57.2/76.2)   +1.4
cut-off, extracted                  0.580 (32.5/56.0) 0.748 (57.9/77.4)   +0.7
always-on nfet, extracted           0.599 (33.5/56.0) 0.773 (59.8/77.4)   -0.1
as drawn, extracted                 0.605 (33.2/54.9) 0.776 (58.4/75.3)   +0.2
as drawn, real drivers, extracted   0.604 (33.0/54.7) 0.760 (57.3/75.4)   +0.3
REV_B on met3, extracted            0.611 (33.3/54.4) 0.764 (57.4/75.1)   -1.1
=================================== ================= =================== ===================

The rows are from `signoff sim signoff/lisrf.toml baseline --corner typical`, at commits
4a5b0a7, bcafb18, edf8d81 and e716acb, the fifth at commit a494a66 with ``-j 1``, and the sixth
is the CI run of 2b885c2. Up to the fourth row the bench drove both columns from PWL sources
timed as copies of the clock driver.
Since commit a494a66 it drives the LISRF column from the input latches, the clock driver and the
read decoder, as the energy bench does, and the baseline column hangs on the same PRE_B and
RWL15. Both reads are then about 0.45 ns faster (1.213 ns against 1.679 ns for LISRF), and the
baseline's read length was set again for equal access, from 0.72 to 0.68 um. The same command
on commit 12edfde, whose column is the one drawn at e716acb, gave 0.6046 (33.17/54.86 fJ), with
the whole columns at 58.40 and 75.25 fJ and access times of 1.679 and 1.683 ns. With the real
drivers it gives 0.6040 (33.05/54.71 fJ), the whole columns at 57.35 and 75.43 fJ, and access
times of 1.213 and 1.217 ns (Keeper-domino baseline, section "Before and after the real
drivers"). On the column as drawn at e716acb the stretch row was missed by 0.004: 0.604 against 0.6. The
column as drawn at commit edf8d81 met it with 0.599, but that column missed read access under
mismatch at fs_cold (13.3 ns against 10 ns), so it is no design to keep.

Why the last step lost the ratio, although it left the LISRF column's VDDB energy where it was
(33.5 fJ at edf8d81, 33.2 fJ now): the wider footer also makes the LISRF read faster at typical,
1.68 ns in this bench against 1.80 ns before. The baseline is then brought to equal access by
shortening its read devices from 0.86 to 0.72 um (baseline_read_length in netlist/baseline_column.spice,
tried at 0.70 to 0.80 and set where the access times are closest, +0.2 %), and its shorter
stack puts less capacitance on its bitline, so its own energy falls from 56.0 to 54.9 fJ. The
ratio compares the two at equal access, so a faster LISRF read raises it. At 0.78 um (+2.3 %,
still inside the 5 % that the row allows) the ratio would have been 0.599; the length was not
chosen for the ratio.

What is left on VDDB is the RBL recharge from V_low, 0.49 V at typical on the schematic column,
where RBL has shared its charge with VS after the cut-off, and 2.2 fJ that the extraction
adds with the wiring of RBL and VS. The ratio could be met by a higher V_low, that is a weaker or
narrower footer, but that is the change that the access under mismatch at fs_cold has just
ruled out, or by less wiring on RBL: the always-on nfet's strip added 0.26 fF to RBL (6.43 fF
against 6.17 fF), about 0.5 fJ a read, which a redraw of its gate tie might win back. The row
stays on signoff/pending with its figure of the CI run of 2b885c2, 0.611 (33.3 against 54.4 fJ).
Moving REV_B to met3 (section Clock shares) cost 0.5 fJ on VDDB: PRE_B, no longer beside REV_B,
couples 0.089 fF into RBL against 0.039 fF, and REV_B, which rises with RBL at the start of
precharge, 0.141 fF against 0.196 fF.

The gate tie was then moved from under the RBL track to its right (commit 7c794b6). RBL's
extracted wiring went from 6.430 to 6.427 fF, and with the tie's li left out of a copy of the
script altogether it would be 6.422 fF, so the tie held almost none of the 0.26 fF, which came
with Q and VDD running beside RBL to the second strip. On the schematic periphery the read cost
68.317 fJ against 68.321 fJ, VDDB 32.816 fJ, and the ratio 0.60387 against 0.60397 (`signoff sim
signoff/lisrf.toml energy --corner typical -j 1` and the same for baseline, at 7c794b6). RBL
costs about 2.4 fJ of VDDB for each fF, so the ratio needs about 0.09 fF less on RBL. Most of
RBL's wiring lies in the bitcells, 1.4 fF of it where the track crosses the 32 wordlines, and the
periphery's part is what the pull-down strip needs.

On the whole column the ratio is no better than before the cut-off (0.776 against 0.751, and
0.760 with the real drivers),
because the energy that the cut-off saves on VDDB is spent on VDD by the inverter, the larger Q
load and the wiring of Q_B and FOOT.

Design attempts
---------------

Three changes were tried, each on the schematic column with the wire estimates on, each in a
branch of its own that is kept in the history. Every row of the judging run comes from these
commands, at the corner named::

    signoff sim signoff/lisrf.toml BENCH --schematic --corner CORNER --at column_wire_scale=1 -j 2

with the sense bench at 30 samples at slow_cold and fs_cold. The generated standby bench names
the extracted column's nodes, so standby was taken from a copy of the deck with the cells'
nodes named as in the schematic. An attempt that raised energy_fj at typical above the starting
64.55 fJ, or missed any row, was recorded and not kept.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 8 9 8 11 12 7 7

   * - Attempt
     - energy_fj, bitline_fj
     - energy_ratio
     - access slow_cold, fs_cold (ns)
     - noise fast_hot (mV)
     - sense slow_cold, fs_cold (mV)
     - energy slow_cold, fs_cold, sf_hot (fJ)
     - access, 30 samples, slow_cold, fs_cold (ns)
     - standby fast_hot (uA)
     - kept
   * - starting design (commit bb1d6b1)
     - 64.55, 38.38
     - 0.697
     - 4.19, 4.58
     - 920
     - 432, 524
     - 49.4, 74.6, 50.5
     - 6.68, 7.89 (extracted)
     - 0.998
     - 
   * - 1, higher clamp: footer 3/9 lvt, an always-on 0.42/4 under the restore's pull-down
       (commit 6b72259)
     - 59.97, 35.61
     - 0.649
     - 3.86, 3.69
     - 876
     - 442, 489
     - 43.5, 48.1, 48.7
     - 7.85, 8.42
     - 0.997
     - no, ratio missed
   * - 2, higher trip point and lighter bitline: footer 3/12 lvt, two 0.42/0.15 pull-downs in
       series, lvt pull-up 0.42/0.35 (commit 8e6d962)
     - 55.07, 33.99
     - 0.613
     - 3.59, 3.77
     - 1212
     - 470, 503
     - 41.6, 44.9, 43.7
     - 7.27, 9.12
     - 0.998
     - no, ratio missed
   * - 2, with a 2/12 footer (commit eab521e)
     - 54.25, 32.65
     - 0.590
     - 4.75, 5.32
     - 1288
     - 386, 487
     - 39.9, 44.0, 45.3
     - 11.5, 15.2
     - 0.998
     - no, access under mismatch missed
   * - 3, cut-off: footer switch on Q_B under the diode, pull-down 0.42/0.15 to FOOT, reset on
       REV_B (commit 8326a0c)
     - 62.82, 29.14
     - 0.543
     - 4.17, 4.58
     - 1054
     - 203, 206
     - 47.1, 66.4, 49.7
     - 6.68, 8.13
     - 0.998
     - yes
   * - 3 as drawn: header 0.42/0.15, lvt pull-up 0.42/0.35 (commit bcafb18)
     - 59.88, 29.47
     - 0.552
     - 4.31, 4.69
     - 1067
     - 203, 211
     - 45.0, 60.5, 48.5
     - 6.95, 8.95 (extracted)
     - 0.989
     - drawn
