Keeper-domino baseline
======================

The baseline column is a conventional keeper-domino read bitline built from the LISRF bitcell.
The stretch row energy_ratio compares the LISRF column's read energy with it at equal access
time, at the typical corner. The baseline is a schematic only and is never drawn.

Design
------

The column (netlist/baseline_column.spice) holds 16 baseline bitcells, with their read sources
(VS) on ground, and one keeper_domino cell. The baseline bitcell is typed out from the LISRF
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
     - 0.42 / baseline_read_length (0.55)
     - lengthened until the baseline reads as fast as the LISRF column at typical
   * - precharge
     - 0.42 / 0.15
     - the same device as the LISRF precharge
   * - keeper, gate on Q
     - 0.42 / 2.2
     - keeper ratio 0.20 at typical (5.1 uA against 25.6 uA of read stack, RBL at VDD/2), the
       middle of the usual 0.1 to 0.3
   * - output pull-up
     - 0.84 / 0.15
     - drives Q, the keeper gate and the flip-flop D pin
   * - output pull-down
     - 0.42 / 0.5
     - the first LISRF restore's pull-down, for a trip point near 0.92 V

The column has the ports RWL[15:0], WWL[15:0], WBL, WBLB, PRE_B, RBL, Q, VDD and VSS. It has no
REV_B and no VS.

Bench
-----

The baseline bench (bench/baseline.sp) holds one LISRF column and one baseline column, each on
its own supply. Both are driven from the same PWL timing through their own sky130_fd_sc_hd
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
     - lisrf_energy_fj over baseline_energy_fj
   * - lisrf_energy_fj, baseline_energy_fj
     - whole column supply energy over the period that starts at the third falling clock edge
   * - lisrf_access_ns, baseline_access_ns
     - clock falling to Q rising, both at VDD/2, worst of the four reads
   * - access_mismatch_pct
     - baseline access time less the LISRF one, in percent of the LISRF one
   * - baseline_margin_mv
     - highest DC level on the unselected read wordlines with the baseline's Q below VDD/2
       through the 50 ns evaluation

Note that the energies are whole column supplies, not the precharge and keeper alone. Inside
the LISRF column the precharge and keeper share VDD with the cells, the footer and the restore,
and the extracted column cannot be probed inside. Both figures therefore include the output
stage charging Q and its D pin, and the cells' leakage. The drivers of PRE_B, REV_B and RWL15
are on the bench supply and are in neither figure.

The project row baseline_equal_access holds access_mismatch_pct within 5% at typical, because
the energy comparison means nothing at unequal access times.

Retuning
--------

When the LISRF read path changes, run the bench at typical::

    signoff sim signoff/lisrf.toml baseline --corner typical -j 2

and change baseline_read_length in netlist/baseline_column.spice until access_mismatch_pct is
well inside 5%. Near 1 um, each 0.1 um of read length moves the baseline's access time by about
80 ps at typical. The keeper stays as it is, so its ratio moves a little with the read length
(0.18 at 0.9 um, 0.22 at 1.1 um).

Equal access holds at typical only. At slow_cold the LISRF read is slowed by the charge that VS
keeps between reads and by its keeper, which the grounded stack does not have, so the baseline
reads much faster there.
