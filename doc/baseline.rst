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
     - 0.42 / baseline_read_length (0.72)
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
column's bitline supply and the rest of the column are on sources of their own. Both are driven from the same PWL timing through their own sky130_fd_sc_hd
buffers, carry the wordline and clock wire loads of netlist/loads.spice, and load Q with a
sky130_fd_sc_hd__dfxtp_1 D pin. Row 15 stores 1 and the others 0, and row 15 is read in four
consecutive cycles. A third copy, the baseline column with row 15 storing 0 and the others 1,
gives the noise margin by bisection of the DC level on its 15 unselected read wordlines, as the
noise bench does for LISRF.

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
bitline supply shows in column_energy_ratio. The drivers of PRE_B, REV_B and RWL15 are on the
bench supply and are in none of the figures.

The project row baseline_equal_access holds access_mismatch_pct within 5% at typical, because
the energy comparison means nothing at unequal access times.

Retuning
--------

When the LISRF read path changes, run the bench at typical::

    signoff sim signoff/lisrf.toml baseline --corner typical -j 2

and change baseline_read_length in netlist/baseline_column.spice until access_mismatch_pct is
well inside 5%. The baseline reads in 1.67 ns at 0.70 um, 1.68 ns at 0.72 um, 1.72 ns at
0.78 um, 1.80 ns at 0.86 um and 1.96 ns at 1.08 um at typical, so each 0.1 um of read length is
worth about 80 to 100 ps there above 0.78 um and less below. The length was 0.86 um after the
read-path cut-off, which slowed the LISRF read from 1.69 to 1.79 ns, and is 0.72 um since the
footer of twice the width (commit e716acb) made it 1.68 ns again; 0.72 um gives the access times
closest to each other of the lengths tried (0.70 to 0.80 um), +0.2 %. The keeper stays as it is, so its ratio moves a little with the read length
(0.18 at 0.9 um, 0.22 at 1.1 um).

Equal access holds at typical only. At slow_cold the LISRF read is slowed by the charge that VS
keeps between reads and by its keeper, which the grounded stack does not have, so the baseline
reads much faster there.
