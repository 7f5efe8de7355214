Corner crossings and mismatch
=============================

The sign-off configuration holds the macro to five corners: typical, slow_cold, fast_hot,
fs_cold and sf_hot. The specification's ranges (1.62 to 1.98 V, -20 to 85 C, every process
section) also allow the crossings between them, so each block's shortest bench is run once at
those crossings as well, outside CI. The read access is also run with 30 mismatch samples at the
two slowest read corners. The figures come from two runs. The first simulated the extracted
column in every bench that holds it (access, energy, sense, noise and standby), and the
periphery benches simulate their schematics. The earlier run simulated the schematic column
with estimated wire loads. Neither comes from the model.

Corners
-------

The configuration crossings/lisrf.toml includes signoff/lisrf.toml and adds these corners. The
kit's fs section is slow nfet and fast pfet, and sf the reverse.

================== ======= ====== ============ =========
Corner             Process VDD    Temperature  Passives
================== ======= ====== ============ =========
slow_hot           ss      1.62 V 85 C         typical
fast_cold          ff      1.98 V -20 C        typical
fast_hot_low       ff      1.62 V 85 C         typical
fs_hot             fs      1.62 V 85 C         typical
sf_cold            sf      1.62 V -20 C        typical
slow_cold_low_rc   ss      1.62 V -20 C        low
fast_hot_high_rc   ff      1.98 V 85 C         high
================== ======= ====== ============ =========

The last two set the passives against the transistors. The extracted column carries its wiring
as capacitance only, and the benches' other loads are fixed C elements, so these two corners
differ from slow_cold and fast_hot only through the kit's corner files.

Running the crossings
---------------------

You run every crossing with::

    make crossings JOBS=2

Each bench runs once at each corner on one thread, at most JOBS runs at once. The sense bench takes
CROSSING_SAMPLES mismatch samples (3 by default), and the others run without mismatch. You can
narrow a run with CROSSING_CORNERS and CROSSING_BENCHES, for example::

    make crossings CROSSING_CORNERS="slow_hot sf_cold" CROSSING_BENCHES="access sense"

The target first writes the commit it runs on to build/crossings/commit.txt, then keeps each run's
output in build/crossings/BENCH-CORNER.log, which ends with the exit status of `signoff sim`. It
fails when any run failed or missed a row. Five crossings at two runs at once take about
20 minutes on a shared eight-core machine.

The mismatch run of the access bench is::

    make mismatch JOBS=2

It runs 30 fixed-seed samples at slow_cold and then at fs_cold, with the output in
build/mismatch/.

Read energy and standby after the cut-off
-----------------------------------------

The read path now stops once Q has risen (doc/energy.rst). The energy bench was run again at
every crossing on the extracted column, with `make crossings CROSSING_BENCHES=energy`: at
commit bcafb18 (JOBS=2), at commit edf8d81 with the always-on nfet under the restore's pull-down
(JOBS=3), on the column as drawn at commit e716acb, with the footer of twice the width and
REV_B rising with precharge (JOBS=3), and at commit 3c35371 (JOBS=1), after the energy bench took
the other 15 columns' PRE_B and REV_B wiring and REV_B moved to met3 in the column. The standby bench was run at fast_cold with `signoff sim
crossings/lisrf.toml standby --corner fast_cold -j 1` at commit 5f8b247, before those changes,
and again at fast_cold and sf_cold on commit 30daa77, whose circuit is that of e716acb: 5.9 nA
and 2.8 nA, the same to two figures as before.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - fs_hot
     - sf_cold
     - slow_cold_low_rc
     - fast_hot_high_rc
   * - energy_fj (commit 3c35371)
     - 63.3
     - 95.6
     - 74.8
     - 81.0
     - 58.6
     - 59.4
     - 118.0
   * - bitline_fj (commit 3c35371)
     - 27.5
     - 39.7
     - 27.9
     - 27.8
     - 25.0
     - 25.1
     - 42.7
   * - energy_fj (commit e716acb)
     - 55.6
     - 85.7
     - 66.1
     - 73.3
     - 50.9
     - 51.8
     - 105.7
   * - bitline_fj (commit e716acb)
     - 27.2
     - 39.4
     - 27.5
     - 27.6
     - 24.7
     - 24.9
     - 42.6
   * - energy_fj (commit edf8d81)
     - 57.2
     - 86.4
     - 67.8
     - 77.1
     - 51.9
     - 53.1
     - 108.8
   * - bitline_fj (commit edf8d81)
     - 26.5
     - 39.5
     - 27.0
     - 26.3
     - 24.8
     - 24.4
     - 42.1
   * - energy_fj (commit bcafb18)
     - 55.9
     - 83.9
     - 66.2
     - 76.6
     - 50.3
     - 51.7
     - 104.3
   * - bitline_fj (commit bcafb18)
     - 25.6
     - 38.3
     - 26.1
     - 25.4
     - 23.9
     - 23.6
     - 40.7
   * - energy_fj before the cut-off (commit 407e6bd)
     - 57.8
     - 82.3
     - 66.3
     - 81.9
     - 48.3
     - 52.8
     - 101.4

The read at fs_hot costs 81.0 fJ, over the 80 fJ that read_energy_low_supply holds the other
1.62 V corners to, and the case stands on signoff/pending. Of that, 63.9 fJ is the column's own
and 17.1 fJ the PRE_B and REV_B shares. The figures of e716acb and before were taken on the
energy bench that left the other columns' PRE_B and REV_B wiring out, so they leave out that
wiring's share. The read at fs_hot is the highest of the 1.62 V corners because fs pairs
slow nfets with fast pfets. The slow read
stack lets RBL pass the restore's trip point slowly while the fast lvt pull-up conducts, which
is a long crowbar in the restore, and at 85 C the bitcells' fast pfets leak about 12 fJ over a
period (the energy_parts bench on the schematic column gives 13.4 fJ of crowbar and 12.1 fJ of
leakage there). The cut-off and the smaller pull-up shorten the crowbar, and the smaller
swing saves on VDDB. The leakage is the bitcells' own and stays. The always-on nfet added 0.5
to 4.5 fJ at the crossings, the most at the two 1.98 V corners, as it added 2.0 fJ at typical
(doc/energy.rst), and the next step took 0.7 to 3.8 fJ off again, the most at fs_hot and
fast_hot_high_rc (which parts fell there was not run). At sf_cold the read costs 2.6 fJ more than
before the cut-off, still far below 80 fJ. At the two 1.98 V corners it rose by 3.4 and 4.3 fJ,
and as before no row limits the read energy at 1.98 V, so `make crossings` still ends with an
error on those two runs.

At fast_cold the standby transient now finishes. Its operating point had stayed in ngspice's
gmin stepping, because the kit's nfet bins at ff and -20 C have a negative DIBL coefficient
(design failure "Standby operating point at fast_cold"), and a 1e15 ohm shunt on every node
mends it. The full array then draws 5.9 nA at fast_cold and 2.8 nA at sf_cold, and both cold
crossings meet the standby rows (8 uA, and 4 uA for the stretch row).

`signoff sim` refuses a figure that seems to lack its unit prefix unless the bench lists it as
printed, and its message says so. The standby bench now lists current_ua in as_printed, because
at -20 C the array's nanoampere leakage prints below 0.01 uA. Each cold crossing was then run
alone on one thread at commit fd73929, whose only uncommitted changes were to the baseline
bench and its netlist:

============ ============ ================= =========
Corner       current_ua   Standby rows      Wall time
============ ============ ================= =========
fast_cold    0.0059041    met (8 uA, 4 uA)  20 min
sf_cold      0.0028265    met (8 uA, 4 uA)  3.4 min
============ ============ ================= =========

The commands were::

    signoff sim crossings/lisrf.toml standby --corner fast_cold -j 1 --out build/crossings/standby-fast_cold
    signoff sim crossings/lisrf.toml standby --corner sf_cold -j 1 --out build/crossings/standby-sf_cold

The figures come from the full array as transistors, with every column extracted.

Results at the crossings, extracted column
------------------------------------------

The run was `make crossings JOBS=5` on commit 407e6bd, with every crossing corner. Its standby
runs failed there on an initial condition that named a cell node of the schematic column, which
the extracted column does not have. The pattern benches were corrected in commit 46656da, and the
standby bench was run again at every crossing with `make crossings JOBS=5
CROSSING_BENCHES=standby` on commit 426ac08. The columns slow_cold_low_rc and fast_hot_high_rc
are ss and ff with the passives against the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - fs_hot
     - sf_cold
     - slow_cold_low_rc
     - fast_hot_high_rc
   * - access_ns, worst of five reads
     - 2.32
     - 0.78
     - 1.12
     - 2.09
     - 1.76
     - 4.23
     - 0.75
   * - q_hold_ns
     - 1.92
     - 0.95
     - 1.36
     - 1.59
     - 1.81
     - 1.99
     - 1.01
   * - overlap_ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - energy_fj
     - 57.8
     - 82.3
     - 66.3
     - 81.9
     - 48.3
     - 52.8
     - 101.4
   * - sense margin_mv, worst of 3 samples
     - 579
     - 651
     - 660
     - 610
     - 429
     - 441
     - 798
   * - noise margin_mv
     - 973
     - 1007
     - 764
     - 1022
     - 935
     - 1194
     - 915
   * - standby current_ua
     - 0.019
     - time-out
     - 0.730
     - 1.265
     - 0.0028
     - 0.0028
     - 0.998
   * - write D to WBL rise / fall (ps)
     - 241 / 200
     - 127 / 102
     - 166 / 138
     - 189 / 159
     - 265 / 211
     - 278 / 216
     - 125 / 103
   * - latch D to Q rise / fall (ps)
     - 258 / 440
     - 126 / 209
     - 166 / 278
     - 210 / 339
     - 249 / 462
     - 282 / 484
     - 127 / 204
   * - decoder CLK to RWL (ns)
     - 0.74
     - 0.37
     - 0.53
     - 0.59
     - 0.81
     - 0.82
     - 0.37
   * - replica margin, write / read (ns)
     - 0.64 / 0.74
     - 0.38 / 0.42
     - 0.47 / 0.55
     - 0.50 / 0.59
     - 0.75 / 0.82
     - 0.73 / 0.81
     - 0.36 / 0.42
   * - precharge off to RWL 10 % (ns)
     - 0.217
     - 0.041
     - 0.115
     - 0.181
     - 0.163
     - 0.226
     - 0.041
   * - CLK fall to CLK_LATE fall (ns)
     - 1.21
     - 0.63
     - 0.87
     - 1.01
     - 1.23
     - 1.31
     - 0.66

Every write, latch, decoder and clock run reported `function_errors = 0` and
`measure_failures = 0`, and every sense, noise and access run met its rows. The read energy is
the figure that misses:

* At fs_hot (fs, 1.62 V, 85 C) a read costs 81.9 fJ, over the 80 fJ that read_energy_low_supply
  holds the other 1.62 V corners to. The fast pfets of the keeper and restore and the column's
  leakage over the period add to a read that is itself slow. The case was listed in
  signoff/pending until the cut-off brought it under 80 fJ (section "Read energy and standby
  after the cut-off").
* At fast_cold (82.3 fJ) and at ff with high passives (101.4 fJ) the supply is 1.98 V. As at
  fast_hot, the swing grows with the supply there, and no row limits these figures. `signoff
  sim` still reports them as missed against the rows of its included configuration, so `make
  crossings` ends with an error.

The standby bench, run again on commit 426ac08, gave two more cases that stay open:

* At fast_cold the standby transient of the full array had not finished when its time-out ran
  out, as in the earlier run on the schematic column. No current was measured there, and the
  cause of the slow transient is not known yet. The case is listed in signoff/pending.
* At sf_cold and at ss with low passives the whole array leaks 2.8 nA, which `signoff sim`
  refused as a figure that seems to lack its unit prefix, because the bench did not list
  current_ua as printed then. The bench lists it now (section "Read energy and standby after
  the cut-off").

Results at the crossings, schematic column
------------------------------------------

The run was `make crossings JOBS=2 CROSSING_CORNERS="slow_hot fast_cold fast_hot_low fs_hot
sf_cold"` on commit 3a0afdd. The passive corners were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - fs_hot
     - sf_cold
   * - access_ns, worst of five reads
     - 2.30
     - 0.78
     - 1.11
     - 2.07
     - 1.73
   * - q_hold_ns
     - 1.90
     - 0.95
     - 1.36
     - 1.58
     - 1.81
   * - overlap_ns
     - 0
     - 0
     - 0
     - 0
     - 0
   * - energy_fj
     - 54.5
     - 77.4
     - 63.0
     - 78.7
     - 44.9
   * - sense margin_mv, worst of 3 samples
     - 581.8
     - 649.0
     - 659.8
     - 629.7
     - 426.8
   * - noise margin_mv
     - 976
     - 1013
     - 770
     - 1024
     - 943
   * - standby current_ua
     - 0.019
     - time-out
     - 0.730
     - 1.265
     - 0.0028
   * - write D to WBL rise / fall (ps)
     - 241 / 200
     - 127 / 102
     - 166 / 138
     - 189 / 159
     - 265 / 211
   * - latch D to Q rise / fall (ps)
     - 258 / 440
     - 126 / 209
     - 166 / 278
     - 210 / 339
     - 249 / 462
   * - decoder CLK to RWL (ns)
     - 0.74
     - 0.37
     - 0.53
     - 0.59
     - 0.81
   * - replica margin, write / read (ns)
     - 0.64 / 0.74
     - 0.38 / 0.42
     - 0.47 / 0.55
     - 0.50 / 0.59
     - 0.75 / 0.82
   * - precharge off to RWL 10 % (ns)
     - 0.217
     - 0.041
     - 0.115
     - 0.181
     - 0.163
   * - CLK fall to CLK_LATE fall (ns)
     - 1.21
     - 0.63
     - 0.87
     - 1.01
     - 1.23

Every write, latch, decoder and clock run reported `function_errors = 0` and
`measure_failures = 0`. Every run met each row that it carries, with two exceptions, both on the
standby bench:

* At fast_cold the standby transient had not finished when its 6-minute limit ran out, in the
  crossing run and again when it was run alone, so no current was measured there. The log
  shows a settled operating point and no error, and the cause of the slow transient is not
  known yet. The case stays open.
* At sf_cold the bench printed 0.0028 uA, which `signoff sim` refused as a figure that seems to
  lack its unit prefix. The figure is real, since the whole array leaks only nanoamperes at
  -20 C. Run again with current_ua listed as printed, the same 0.0028 uA met both standby rows.
  The sign-off configuration keeps that setting since commit fd73929.

The tightest figures are the read energy at the 1.62 V fs corners (78.7 fJ at fs_hot, 74.6 fJ at
fs_cold, against 80 fJ) and the precharge margin at fast_cold (41 ps, against 50 ps at
fast_hot). No row limits the energy at fs_hot, and the margin is positive.

Mismatch of the read access
---------------------------

The access bench reads row 15, which holds 1, in five consecutive cycles and takes the worst
read. The configuration's row read_access_mismatch gives it 30 fixed-seed samples at slow_cold
and at fs_cold. The run on the extracted column was `make mismatch JOBS=4` on commit ad7988e,
whose uncommitted changes touched only the pattern benches, not the access bench. The earlier
run on the schematic column was `make mismatch JOBS=2` on commit 3a0afdd. The column with the
read-path cut-off, as drawn, was run with `make mismatch JOBS=4` on commit 5f8b247, the column
with the always-on nfet under the restore's pull-down on commit edf8d81, and the column as drawn
now, with the footer of 16/0.5 and REV_B rising with precharge, on commit e716acb (`make mismatch
JOBS=4` for both). A change to the netlists draws another set of samples: two runs of the same
netlists at fs_cold gave the same 30 figures, while two that differed only in four clock-driver
devices gave different ones at slow_cold. So the rows of different columns are not sample for
sample the same.

=========== =========== ======= ======= ======== ======= =======
Corner      Column      Nominal Best    Worst    Mean    Sigma
=========== =========== ======= ======= ======== ======= =======
slow_cold   e716acb     3.30 ns 2.26 ns 4.57 ns  3.37 ns 0.60 ns
fs_cold     e716acb     3.09 ns 1.85 ns 4.60 ns  3.20 ns 0.76 ns
slow_cold   edf8d81     4.33 ns 3.04 ns 9.37 ns  4.81 ns 1.43 ns
fs_cold     edf8d81     4.45 ns 2.76 ns 13.35 ns 5.32 ns 2.27 ns
slow_cold   cut-off     4.22 ns 3.04 ns 6.95 ns  4.63 ns 1.07 ns
fs_cold     cut-off     4.50 ns 2.68 ns 8.95 ns  5.13 ns 1.65 ns
slow_cold   extracted   4.23 ns 2.85 ns 6.68 ns  4.62 ns 0.99 ns
fs_cold     extracted   4.65 ns 2.75 ns 7.89 ns  5.20 ns 1.38 ns
slow_cold   schematic   4.19 ns 2.53 ns 7.12 ns          1.07 ns
fs_cold     schematic   4.58 ns 2.37 ns 8.40 ns          1.48 ns
=========== =========== ======= ======= ======== ======= =======

On commit edf8d81 one sample at fs_cold read in 13.35 ns, over the 10 ns that the
specification sets for read access (design failure "Slow read under mismatch at fs_cold"); the
column as drawn now reads every sample within 4.6 ns. In every other run every sample read in
each of its five cycles within 10 ns, and precharge never overlapped the read wordline in any
run. The cut-off column is extracted
too. Its worst sample at fs_cold is 1.06 ns slower than before, and 1.05 ns inside the limit. In the schematic run the slowest
sample's VS settled 60 mV lower than in the fastest while RBL fell at a third of the rate, so the
spread comes from the read stack itself, not from the footer or the keeper.
