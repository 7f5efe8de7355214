Keeper-domino baseline
======================

The baseline column is a conventional keeper-domino read bitline built from the LISRF bitcell.
The stretch row energy_ratio compares the LISRF column's read energy with it at equal access
time, at the typical corner. The baseline is a schematic only and is never drawn.

Design
------

The column (netlist/baseline_column.spice) holds 16 baseline bitcells, with their read sources
(VS) on ground, and one keeper_domino cell. As in the LISRF precharge cell, the precharge device
and the keeper draw from the bitline supply VDDB, with their bodies on VDD. The baseline bitcell is typed out from the LISRF
bitcell by scripts/make_baseline_bitcell.py, and only its two read devices differ, in length.
Because the grounded stack reads much faster than the LISRF stack, which returns to VS above
ground, the read device length alone slows the baseline to the LISRF access time. The keeper is
never used for that.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Device
     - W/L (um)
     - Reason
   * - read access and read drive
     - 0.42 / baseline_read_length (0.68)
     - lengthened until the baseline reads as fast as the LISRF column at typical
   * - precharge
     - 0.42 / 0.15
     - the same device as the LISRF precharge
   * - keeper, gate on Q
     - 0.42 / 2.2
     - keeper ratio 0.20 at typical (5.1 uA against 25.6 uA of read stack, RBL at VDD/2), the
       middle of the usual 0.1 to 0.3, taken when the read devices were 0.86 um long; with the
       shorter read devices of now the stack is stronger and the ratio a little lower (not run)
   * - output pull-up
     - 0.84 / 0.15
     - drives Q, the keeper gate and the flip-flop D pin
   * - output pull-down
     - 0.42 / 0.5
     - the LISRF restore's pull-down, for a trip point near 0.92 V

The column has the ports RWL[15:0], WWL[15:0], WBL, WBLB, PRE_B, RBL, Q, VDDB, VDD and VSS. It
has no REV_B and no VS.

Bench
-----

The baseline bench (bench/baseline.sp) holds one LISRF column and one baseline column. Each
column's bitline supply and the rest of the column are on sources of their own. The LISRF column
is driven as in the macro: RE and RA pass through sky130_fd_sc_hd buffers and the input latches,
the clock driver makes PRE_B and REV_B, and the read decoder drives RWL15. PRE_B and REV_B carry
the precharge gates and restore headers of the other columns, and every read wordline carries the
other columns' cells and its wire estimate from netlist/loads.spice.

The baseline column hangs on the same PRE_B and RWL15, so both columns see exactly the same
edges, and a change to the clock driver or the decoder reaches both. It stands for one of the
other 15 columns on both nets, because its precharge device is the LISRF one. Its read access
gate is longer than the LISRF one (baseline_read_length against 0.15 um), so each baseline copy
puts about 2 fF more on RWL15 than a LISRF cell would (an estimate from the gate area, not run).
Both columns load Q with a sky130_fd_sc_hd__dfxtp_1 D pin. Row 15 stores 1 and the others 0,
and row 15 is read in four consecutive cycles. A third copy, the baseline column with row 15
storing 0 and the others 1, also on PRE_B and RWL15, gives the noise margin by bisection of the
DC level on its 15 unselected read wordlines, as the noise bench does for LISRF.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measured as
   * - energy_ratio
     - lisrf_bitline_fj over baseline_bitline_fj
   * - lisrf_bitline_fj, baseline_bitline_fj
     - bitline supply energy (precharge and keeper) over the period that starts at the third
       falling clock edge
   * - column_energy_ratio
     - lisrf_energy_fj over baseline_energy_fj
   * - lisrf_energy_fj, baseline_energy_fj
     - both supplies of each column over the same period
   * - lisrf_access_ns, baseline_access_ns
     - clock falling to Q rising, both at VDD/2, worst of the four reads
   * - access_mismatch_pct
     - baseline access time less the LISRF one, in percent of the LISRF one
   * - baseline_margin_mv
     - highest DC level on the unselected read wordlines with the baseline's Q below VDD/2
       through the 50 ns evaluation

Note that energy_ratio compares the bitline supplies only, as the stretch row defines it. The
whole-column energies beside it also count each output stage charging Q and its D pin, the
LISRF restore's Q_B inverter and the cells' leakage, so a ratio gained by moving energy off the
bitline supply shows in column_energy_ratio. The latches, the clock driver, the read decoder and
the other columns' loads are on a periphery supply, and the input buffers and flip-flops on the
bench supply, so none of them is in the figures.

The project row baseline_equal_access holds access_mismatch_pct within 5% at typical, because
the energy comparison means nothing at unequal access times.

Retuning
--------

When the LISRF read path or its drivers change, run the bench at typical::

    signoff sim signoff/lisrf.toml baseline --corner typical -j 1

and change baseline_read_length in netlist/baseline_column.spice until access_mismatch_pct is
well inside 5%. The baseline reads in 1.67 ns at 0.70 um, 1.68 ns at 0.72 um, 1.72 ns at
0.78 um, 1.80 ns at 0.86 um and 1.96 ns at 1.08 um at typical, so each 0.1 um of read length is
worth about 80 to 100 ps there above 0.78 um and less below. The length was 0.86 um after the
read-path cut-off, which slowed the LISRF read from 1.69 to 1.79 ns, and is 0.72 um since the
footer of twice the width (commit e716acb) made it 1.68 ns again; 0.72 um gives the access times
closest to each other of the lengths tried (0.70 to 0.80 um), +0.2 %. The keeper stays as it is, so its ratio moves a little with the read length
(0.18 at 0.9 um, 0.22 at 1.1 um).

Those lengths were tuned while the bench drove both columns from PWL sources timed as copies of
the clock driver, with RWL15 starting to rise 1 ns after CLK fell. The bench now drives them
from the latches, the clock driver and the read decoder (commit a494a66), and both reads got
about 0.45 ns faster. At 0.72 um the baseline then read 2.1 % slower than the LISRF column, so
the length was tried again from 0.62 to 0.72 um and set to 0.68 um, where the access times are
closest. Each run was the command above with baseline_read_length edited in
netlist/baseline_column.spice, on commits fd73929 and 9b332ff (which differ only in documents)
with the new bench uncommitted, on the extracted LISRF column.

=================== ================= ==================== =================== ============
Read length (um)    lisrf_access_ns   baseline_access_ns   access_mismatch_pct energy_ratio
=================== ================= ==================== =================== ============
0.62                1.213             1.175                -3.09               0.608
0.66                1.213             1.203                -0.81               0.605
0.68 (kept)         1.213             1.217                +0.32               0.604
0.70                1.214             1.229                +1.23               0.602
0.72                1.214             1.240                +2.11               0.600
=================== ================= ==================== =================== ============

As before, the length was set for equal access and not for the ratio, which would have been
0.59995 at 0.72 um, inside the 5 % that baseline_equal_access allows.

Before and after the real drivers
---------------------------------

Both runs are ``signoff sim signoff/lisrf.toml baseline --corner typical -j 1`` at typical, on
the extracted LISRF column and the baseline schematic, with the output in
build/sim/baseline-before and build/sim/baseline-after.

======================= ============================ ===============================
Figure                  PWL drive, 0.72 um (12edfde) real drivers, 0.68 um (a494a66)
======================= ============================ ===============================
energy_ratio            0.6046                       0.6040
lisrf_bitline_fj        33.17                        33.05
baseline_bitline_fj     54.86                        54.71
column_energy_ratio     0.7761                       0.7603
lisrf_energy_fj         58.40                        57.35
baseline_energy_fj      75.25                        75.43
lisrf_access_ns         1.679                        1.213
baseline_access_ns      1.683                        1.217
access_mismatch_pct     +0.24                        +0.32
baseline_margin_mv      632.8                        632.8
wall time, one thread   2.0 min                      4.4 min (shared machine)
======================= ============================ ===============================

The LISRF column's energies hardly move, because the real PRE_B and REV_B switch at about the
times that the PWL copies did. The faster read most likely comes from the decoder's RWL15
rising sooner than the PWL copy, which started 1 ns after CLK fell. RWL15 is not saved in the
bench, so that was not measured. The bench's run time doubled with the latches, the clock
driver, the decoder and the other columns' loads, and its minutes key is 9.

Equal access holds at typical only. At slow_cold the LISRF read is slowed by the charge that VS
keeps between reads and by its keeper, which the grounded stack does not have, so the baseline
reads much faster there.
