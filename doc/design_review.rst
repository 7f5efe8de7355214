Design review
=============

The LISRF architecture was read against the LISRF specification for faults in normal operation, at the limits of
supply and temperature, and across mode changes, and its budgets were recomputed by hand. The
findings below are the cases that could be shown to fail. Each names the bench, row or fault
that now covers it. A second reading of the architecture added findings 12 and 13, and a review
of the first circuit on the schematic, outside CI, added findings 14 to 19. A third reading, after
the specification was signed off on the extracted column, added findings 20 to 23 for the
bitline supply, the drawn macro and the second read port. A fourth reading, of the landed
design and of the second port's rewritten plan, added findings 24 to 29. Where a finding concerns
a part that is not built yet (the drawn macro), its last column names the part that will cover it.

Nothing in the reading itself was simulated. The "covered by" column names what runs in the
sign-off configuration, and the README's table of results gives the figure of each run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The row decoder had no enable, so the write wordline of WA fired in every evaluation,
       and its NOR3 took the inverted clock, which would open wordlines during precharge. A bench
       that leaves WA and D unchanged in read cycles rewrites the same data and never sees it.
     - serious
     - A NAND2 of EN and the inverted clock feeds each row's NOR3. In every read cycle the
       benches point WA at a written word that is read back later, with D inverted. In every
       cycle without a read, RA points at another word and Q must stay low.
     - array and critical benches (bits_correct, q_idle_errors), rows function_full_array,
       function_every_corner, array_q_idle, critical_q_idle
   * - 2
     - At slow_cold the data of word k+1 reached WBL about 0.6 ns after the rising edge while
       WWL of word k was still on, so word k took the next word's data.
     - serious
     - Every input passes a latch that opens on CLK_LATE, a replica of the wordline turn-off
       path. Benches change their inputs 0.2 ns after the rising edge.
     - critical bench at every corner, with D changing on every write
   * - 3
     - PRE_B fell one stage after the rising clock edge while RWL fell four stages later, so
       precharge drove an open read stack and pumped VS, costing 3 to 20 fJ a read that an
       energy bench with its own precharge driver would not see.
     - serious
     - PRE_B is NAND2(CLK, CLK_LATE), so precharge starts after the wordlines are off and ends
       before they rise. The energy bench drives RWL15 and PRE_B from the real decoder and clock
       driver.
     - energy bench (row read_energy), access bench (rows q_hold and precharge_overlap)
   * - 4
     - A single keeper pfet is too strong at minimum size against a read stack of a few uA at
       slow_cold, and too heavy on Q when made long. With VS near 0.6 V the stack keeps about
       0.1 V of overdrive, so RBL can stall above the trip point.
     - serious
     - The keeper is a minimum switch on KEEP_B in series with a long pfet whose gate is on VSS.
       Footer and stack were sized on one column at slow_cold first.
     - access bench at slow_cold (row read_access), sense bench, critical bench at slow_cold
   * - 5
     - Sixteen pfet_01v8_lvt restore pull-ups, off with RBL precharged, leak 2 to 7 uA at
       fast_hot against a 1 uA budget line, and cost about 3 fJ a read in every precharge.
     - serious
     - The pull-up draws from a pfet_01v8 header that is on only in a read evaluation (REV_B low).
     - standby bench (row standby_current), energy bench
   * - 6
     - A keeper tied on cannot move a model read energy computed from C_RBL, V_low and C_Q with
       no contention term. V_low rises, so the figure falls and the fault escapes.
     - serious
     - The model takes its read energy from the energy bench's figure at the same corner.
     - model bench, row model_energy, and the keeper-switch fault (caught by model_energy)
   * - 7
     - A fault with the precharge gate on CLK could sit only in the top cell or the clock driver,
       outside the energy bench that was to catch it.
     - serious
     - The first circuit fault swaps the precharge and keeper-switch gates inside the precharge
       cell, which the energy bench holds.
     - fault tests/faults/precharge_gates_swapped.patch, caught by row read_energy
   * - 8
     - The kit's sf section is fast nfet and slow pfet, and fs the reverse, so the skewed corners
       of the first architecture tested the easiest write and never the slow pass gate against the fast
       pull-up.
     - serious
     - Corners fs_cold (fs, 1.62 V, -20 C) for the write and sf_hot (sf, 1.62 V, 85 C) for the
       trip point and leakage.
     - critical bench at every corner (row function_every_corner)
   * - 9
     - The read energy budget left out the precharge gate's wire and driver drains and the keeper
       and D-pin loads on Q.
     - minor
     - Budget rewritten with Q at 5.5 fF, precharge share 5 fJ, header 2 fJ, C_RBL at most 18 fF.
     - energy bench (row read_energy)
   * - 10
     - The stretch energy ratio of 0.6 is out of reach with V_low near 0.35 V. The swing alone
       gives 0.83, and the restore gate adds to RBL.
     - minor
     - Expected 0.85 to 0.95, printed and recorded as unmet. The baseline is slowed to equal
       access time by its stack, never by its keeper.
     - not built yet (baseline bench on the pending list)
   * - 11
     - On two cores a whole sign-off run takes about 50 minutes, over the 30-minute aim.
     - minor
     - CI is sized for eight cores, and each bench's minutes key is set from its measured time.
     - the first CI run's times, recorded in the README
   * - 12
     - A decoder with A[3] wired to A[2] aliases words 8 to 11 onto 0 to 3 and 4 to 7 onto 12
       to 15. The array bench reads each word straight after writing it, and checkerboard data
       depends only on A[0], so both pattern benches pass with 8 usable words.
     - serious
     - The address bench writes 16 different words (the address and its complement, twice) to
       the full array and then reads all 16.
     - address bench, row distinct_words
   * - 13
     - The user's flip-flop samples Q on the edge that starts precharge, so Q's hold is only
       about the replica delay, shortest at fast_hot. Nothing tied the hold that the flow's
       constraints assume to the transistors.
     - serious
     - A row at every corner requires the access bench's q_hold_ns to be at least 0.5 ns, the
       output hold that the datasheet states and that the flow's constraints must use.
     - access bench, row q_hold, and the flow bench, whose constraints give Q an output hold
       of 0.5 ns
   * - 14
     - At fs_cold with 7 fixed-seed mismatch samples, 3 reads of a stored 1 left RBL at 1.07 to
       1.23 V after the 50 ns evaluation, above trip points of 0.93 to 0.99 V, so Q never rose.
       The sense row ran only at slow_cold.
     - serious
     - The keeper's long device became a 0.42/0.3 pfet with its gate on its own drain, which
       stays off until RBL droops by a threshold. The sense bench reads the word twice and takes
       the worse level, since VS keeps its charge.
     - sense bench, row sense_margin_every_corner (30 samples at all five corners)
   * - 15
     - Every read after the first at fs_cold took 14.8 ns and cost 176 fJ, because VS keeps
       0.37 V between reads and the fast-pfet keeper took most of what the footer passed.
     - serious
     - The same keeper change. The access bench reads row 15 in five consecutive cycles and
       takes the worst.
     - access bench, row read_access_every_corner; energy bench, row read_energy_low_supply
   * - 16
     - No pattern bench read one word while writing another, so coupling from a written
       bitline into a held RBL would go unseen.
     - serious
     - The critical bench reads 30 of its 32 words, and the address bench 15 of its 16, while
       the word read just before takes its inverse, among them a write of row 14 while row 15
       is read. RBL is drawn between VS and the next column's VSS, never beside WBL or WBLB.
     - critical bench (row function_every_corner), address bench (row distinct_words)
   * - 17
     - A fault that patches only the precharge schematic no longer reaches the energy bench
       once that bench simulates the extracted column.
     - serious
     - The swapped-gates patch makes the same slip in the precharge schematic and in the layout
       script, and its build redraws the column, so LVS still matches and the extracted column
       carries the fault. The keeper-switch fault does the same.
     - faults check of signoff/lisrf.toml (swapped gates, caught by read_energy, and keeper
       switch on, caught by model_energy)
   * - 18
     - The model's equation needs t_wl, I_read, C_RBL and t_restore, which no bench prints, and
       fitting them to the access run would make the agreement row unable to fail.
     - serious
     - The model bench measures the parameters in block runs on the fourth of four
       consecutive reads, and compares the model with the access circuit, from which it takes
       no parameter of the access time.
     - model bench, row model_agreement at every corner
   * - 19
     - A budget of 80 fJ scaled by the square of VDD is missed at fast_hot with no contention,
       because the swing grows and the column's leakage over the period adds 6 to 12 fJ.
     - moderate
     - The energy row beyond typical holds the 1.62 V corners (slow_cold, fs_cold, sf_hot) to
       80 fJ. The fast_hot figure is recorded by the crossing runs and limited by no row.
     - energy bench, row read_energy_low_supply
   * - 20
     - Raising the clamp for the stretch energy ratio would put V_low at the threshold of the
       restore's nfet pull-down while the lvt pull-up holds Q high for the rest of the
       evaluation, about 40 to 80 fJ more a read. A ratio taken on the bitline supply alone would
       report a gain while read_energy failed.
     - serious
     - The baseline bench prints energy_ratio on VDDB beside both whole-column energies and
       their ratio, and every design attempt was judged on the whole-column energy at typical
       and the 1.62 V energy row. The chosen restore opens its pull-down path once Q has risen.
       On the schematic column its pull-down then passes 0.04 fJ over a held read at typical and
       at most 2.1 fJ at the five sign-off corners and fs_hot (the energy_parts bench, commit
       bcafb18). With the always-on nfet under the pull-down (commit edf8d81) the restore's
       through-current over a held read is -0.05 fJ at typical; the other corners were not run
       again on the schematic.
     - energy bench (rows read_energy, read_energy_low_supply, model_energy), baseline bench
       (column_energy_ratio beside energy_ratio), energy_parts bench outside CI
   * - 21
     - In the second read port a discharge of one read bitline couples into the other while it
       holds a precharged 1, and VS as the separating track would carry the coupling into the
       other port's stacks. A wire estimate to ground cannot show it.
     - serious
     - The two read bitlines are separated by a VSS or VDD track. Until the variant's column is
       extracted, its benches carry coupling capacitors sized from the drawn LISRF column.
     - the variant's rows noise_margin_2r (port B discharging while port A holds its 1) and
       sense_margin_2r (each high level read beside the other port discharging), with the
       couplings of netlist/loads2r.spice in every variant bench
   * - 22
     - A macro row on a single first read at typical, slow and fast would miss the slow later
       reads at fs_cold, where both earlier read failures appeared.
     - serious
     - The macro's row writes the far-corner cell through the real clock route and reads it four
       times, worst of four, at slow_cold and fs_cold. The variant's access and sense rows run
       at every corner.
     - the drawn macro's configuration, not built yet; the variant's access_every_corner_2r at
       every corner on the fourth of four reads, and its sense rows as finding 29 sets them
   * - 23
     - The drawn macro, more leaf configurations and the second port would take CI from about 50
       to an estimated 75 to 100 minutes.
     - serious
     - One analog configuration for every drawn leaf, short decks for the macro and the
       variant's every-corner function, full patterns as make targets, and each configuration's
       time measured before it lands.
     - the CI run's time, recorded in the README for every run
   * - 24
     - The pending list blamed the sign-off command for refusing the standby figures of 5.9 and
       2.8 nA at fast_cold and sf_cold. The command refuses a figure that seems to lack its unit
       prefix unless the bench lists it as printed, and says so, so the cold standby stood
       unchecked.
     - moderate
     - The standby bench lists current_ua as printed. The two cold crossings were run again and
       read 5.9 nA and 2.8 nA (doc/crossings.rst), and the row left the pending list.
     - standby bench at fast_cold and sf_cold in the crossings configuration, outside CI
   * - 25
     - The baseline bench drove the LISRF column's PRE_B and REV_B from pulses that copied the
       clock driver by hand, so a missed copy would compare the baseline with a read that the
       macro never makes.
     - moderate
     - The baseline bench drives the LISRF column through the input latches, the clock driver and
       the read decoder, as the energy bench does. Both reads became about 0.45 ns faster and the
       baseline's read length was set again to 0.68 um for equal access (doc/baseline.rst).
     - rows energy_ratio and baseline_equal_access
   * - 26
     - With one bitline supply for both ports, C_RBL taken as its charge over the swing counts both
       bitlines, and the model's middle term doubles. The other port holding a 1 loads the
       falling bitline through the direct coupling and is the slower access, which no row took.
     - serious
     - column2r has VDDBA and VDDBB, joined at the array. The access bench meters each port's
       bitline supply in its own condition and takes the fourth read of each port in both
       cases, the worse one as the figure. The variant's model bench takes each port's
       parameters in the same circuit, each port from the case that its equation makes slower.
     - rows access_every_corner_2r, rbl_capacitance_2r and model_agreement_2r
   * - 27
     - Both ports' precharge devices on LISRF's PRE_B gate turn precharge off 50 to 180 ps later at
       fast_hot, where LISRF has 43 ps of margin, and no variant row ran the clock bench.
     - moderate
     - clock_driver2r has a PRE_B gate of twice the widths, and the clock bench runs on the
       variant with its PRE_B, REV_BA, REV_BB and 31-latch CLK_LATE loads.
     - rows precharge_off_margin_2r and the variant's other clock rows at all five corners
   * - 28
     - Coupling capacitors added beside the RBL wire estimate would count the neighbour
       capacitance twice and take RBL to about 18 fF, where the energy row has no margin left.
     - moderate
     - The couplings replace the neighbour part of the estimate. The rest of the RBL estimate is
       3.9 fF to ground (netlist/loads2r.spice).
     - rows rbl_capacitance_2r and energy_per_port
   * - 29
     - 30 samples at five corners of a sense deck a third larger than LISRF's would alone take 16
       to 21 minutes of CI.
     - serious
     - One sense run covers both ports. 30 samples run at slow_cold, fs_cold and sf_hot, and
       typical and fast_hot run nominal. The deck's first precharge and time step were
       shortened, and its trip point now comes from a 10 us downward ramp rather than a DC
       sweep, about 23 s a run at sf_hot alone. Against a 20 ps step, V_low reads 1.6 mV low at
       typical; on LISRF's column the ramp reads the trip point 0.3 mV below a DC sweep in 4 mV
       steps.
     - rows sense_margin_2r and sense_margin_2r_nominal, and the CI time in the README
   * - 30
     - The energy and access benches omitted 15 columns' PRE_B and REV_B wiring, so read energy
       passed at 69 fJ where the array draws 85 fJ.
     - moderate
     - REV_B runs on met3. The benches carry 15 columns' extracted wiring.
     - rows read_energy and model_energy
