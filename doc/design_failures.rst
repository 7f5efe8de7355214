Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic.

Keeper channel on the bitline
-----------------------------

The first keeper had its switch on the VDD side and the long pfet on RBL. The long device's
channel (0.42 um by several um) then loaded RBL whenever the switch was on. The column_read
bench measured C_RBL at 21 to 27 fF and the read energy at 95 to 110 fJ at typical. The switch
was moved to the RBL side, so the long channel hangs off an inner node. C_RBL fell to 13.5 fF
and the energy to 61 fJ.

Bitline stall at slow_cold
--------------------------

With a footer of W = 1 um and L = 0.5 um and a keeper of L = 4 um, RBL stopped at 1.33 V at
slow_cold. VS rose to 0.62 V under the read current, which left the stack no overdrive, and the
keeper held RBL above the trip point. The footer was widened to W = 8 um (four fingers).

Bitline stall at fs_cold
------------------------

With a footer of W = 5 um and a keeper of L = 4 um, the fast pfet keeper beat the slow nfet
stack at fs_cold and RBL stopped at 1.18 V. The keeper was lengthened to L = 5 um with the
footer at W = 8 um, which reads in 2.8 ns (RWL to Q) at fs_cold.

Oversized restore pull-up
-------------------------

A restore pull-up of W = 0.7 to 1 um added gate load to RBL and crowbar current to every read.
It was cut to W = 0.5 um at L = 0.35 um, which saved about 5 fJ a read at typical and keeps the
trip point at 0.94 V.

Precharge still on when the read wordline rose
----------------------------------------------

With PRE_B from a NAND2 and two inverters, PRE_B reached 90% of VDD 0.25 ns after the read
wordline had reached 10%, so precharge drove an open read stack at the start of every
evaluation. Larger buffers brought the overlap down to 0.08 ns and a single NAND2 stage alone
did not remove it. PRE_B is now a single NAND2 stage, and the wordline rise is delayed on
purpose: the decoder's CLK inverter pfet went from 1.26 um to 0.42 um and the NOR3 pfets from
1.26 um to 0.84 um, and the replica copies both. The clock bench measures precharge as off once
PRE_B is within 0.4 V of VDD, and the margin from there to RWL at 10% went from -0.029 ns to
+0.051 ns at fast_hot. CLK to RWL at slow_cold grew from 0.61 ns to 0.83 ns.

Clock-driver energy in the read energy
--------------------------------------

The first energy bench charged the whole clock-driver supply, divided by 16, to the column. The
clock driver also holds the wordline replica and drives CLK_LATE to the 26 input latches, so the
read energy came out at 100.6 fJ at typical, of which 38 fJ was the clock driver. The column's
share is the energy that charges PRE_B and REV_B, so the bench now measures the charge delivered
into those two nets through ammeters and counts one sixteenth of it. The whole clock-driver
energy is still printed (clock_driver_fj) and is part of the array power.

The first form of that measurement integrated only the positive part of each ammeter current.
Numerical ringing in the branch currents then added to the sum, and the same circuit gave
78.2 fJ with a relative tolerance of 1e-4 and 127.4 fJ with ngspice's default tolerance in the
first CI run. The charge is now the swing of the running ammeter charge over the period, which
ringing does not move, and both runs give 73.3 to 73.5 fJ (PRE_B 73.7 fJ and REV_B 98.3 fJ over
all 16 columns).

Slower reads after the first
----------------------------

The first read after power-up starts with VS near ground, and the access bench measured 2.9 ns
from CLK to Q for it at slow_cold. VS keeps most of its charge between reads, because the diode
footer only leaks it away below its threshold, so every later read starts with less overdrive on
the stack. The second read of the same word took 6.1 ns. The access bench therefore reads the
critical word in five consecutive cycles and takes the worst read, the sense bench takes the worse
level of two consecutive reads, and the energy bench measures the second of three reads.

Keeper fighting every read at fs_cold
-------------------------------------

With the keeper as a 0.42/5 pfet with its gate on VSS behind the switch, every read after the
first at fs_cold took 14.8 ns from CLK to Q and cost 176 fJ, and 3 of 7 mismatch samples never
tripped Q. The fast pfet sourced a steady current into RBL from the moment RWL rose, while VS,
still charged from the previous read, left the slow nfet stack little overdrive. A longer gate
would weaken it, but its channel charge then lands on RBL at every switch. The long device was
replaced by a 0.42/0.3 pfet with its gate on its own drain, which carries almost nothing until
RBL has drooped by a threshold, so it no longer fights a read near VDD but still catches
leakage. On the schematic the worst of five reads at fs_cold fell to 4.58 ns and the read
energy there to 74.6 fJ, with every sense sample above 520 mV.

Read energy over the limit on the first extracted column
--------------------------------------------------------

The first drawn column read at 89.6 fJ at typical, against 73.5 fJ on the schematic. RBL carried
10.4 fF of wiring, VS 8.7 fF and Q 1.3 fF, and each fF on RBL costs about 3.4 fJ a read. Side-wall
coupling between met2 tracks stayed large even at 0.9 um spacing, and each met1 wordline under
RBL added about 0.1 fF. The signal tracks went to minimum width, RBL was put straight on its
contacts with VS on one side and the next column's VSS on the other, the precharge and restore
moved under row 0 and Q's met2 run was removed. RBL fell to 6.2 fF and the read energy to
77.0 fJ with the old keeper and 68.6 fJ with the diode keeper.

A VSS shield between RBL and VS
-------------------------------

A VSS track placed between RBL and VS raised RBL's wiring from 8.8 to 10.25 fF, because both nets
then coupled to the shield. The shield was removed and spacing used instead.

Latch-up spacing in the bitcell
-------------------------------

Magic's full rules flagged the n-diffusions to the right of the well in rows 13 to 15 as more
than 15 um from a substrate tap, because the well splits the cell and the taps on the left edge
do not serve the right side. A substrate tap was added on every VS edge, which widened the cell
from 6.05 to 6.43 um.

Diffusion reaching into the mirrored neighbour
----------------------------------------------

Edge diffusion drawn 0.145 um past the cell boundary reached 0.005 um into the gate of the
mirrored neighbour, and Magic's hierarchical extraction reported 320 illegal overlaps. The
extension was cut to 0.125 um.

Swapped-gates fault breaking the layout's DRC
---------------------------------------------

With the precharge and keeper-switch gates swapped in the layout script, the keeper switch's
poly pad sat 0.20 um from the restore header's gate. The pad was turned upright and the keeper
devices start below the lower gate, so the planted fault draws clean and LVS still matches.

Baseline faster than the LISRF column
-------------------------------------

The keeper-domino baseline with 0.3 um read devices read in 1.33 ns against 1.92 ns for the LISRF
column at typical, because its grounded stack keeps its full overdrive. Its read devices alone
were lengthened to bring it to the LISRF access time. Note that the long access device pulls the
baseline's RBL about 0.17 V below ground when RWL15 falls, by its channel charge, which the
precharge then restores.

Net bitline current with the wrong sign
---------------------------------------

The first model bench gave the mean net RBL current at typical as -24.1 uA. It took each
device's channel current as current into the drain named in the netlist, but ngspice gives a
MOSFET's current from its higher channel end to its lower one, and Magic's extraction names the
ends freely (the selected read device is extracted with RBL on its source side). The bench now
signs each device by its type, an nfet's current leaving RBL and a pfet's entering it. I_READ at
typical is 24.14 uA, and C_RBL x (VDD - V_TRIP) / I_READ gives 0.485 ns against 0.496 ns for RBL
to fall from RWL15 at VDD/2 to the trip point in the same run.

Icarus taking the wrong branch of a string case
-----------------------------------------------

The first fault-free March run reported a failure at word 0. Icarus 13 took the wrong branch of
a case statement on a string, printed "VVP ERROR ... operand width mismatch" and still exited
with status 0, so the fault injector flipped bit 0 with no fault set. The injector now turns the
fault kind into an integer when it starts, and bench/march.py fails on any Icarus error line, on
a missing end marker and on a missing figure.

March bench counting one slip many times
----------------------------------------

With the planted March slip applied, the first march bench counted 866 failures, because each
of its 27 runs counted the same 32 sequence errors again. Sequence errors now count only in the
fault-free runs, and a fault case adds one failure when its detection is wrong.

March bench stopping on its own figure
--------------------------------------

The first error check of bench/march.py matched "error" inside the figure line
"sequence_errors = 0" and stopped the bench. Figure lines are now exempt from the check, which
still fails the bench on any other line that reports an error.

Cut-off enable fighting its own precharge
-----------------------------------------

The first cut-off took Q_B from a node precharged by a pfet on PRE_B and pulled low by an nfet on
Q. At the start of precharge Q was still high, so both devices were on until the restore reset
Q, about 66 uA for 0.5 ns, and the read energy rose to 125 fJ at typical. With the footer switch
above the diode the same fight left Q_B low, the read path stayed cut and the second read never
tripped. Q_B now comes from a minimum inverter on Q, and FOOT is grounded in precharge by an
nfet on REV_B, so the pull-down can reset Q as RBL rises.

Cut-off switch above the diode
------------------------------

With the switch between VS and the diode, VS lost the diode's gate capacitance and rose to 0.6 V
at the start of every read, and the access time at typical grew from 1.24 to 1.45 ns. The switch
went under the diode, between its source (FOOT) and VSS, and the restore's pull-down returns to
FOOT. Once the switch opens FOOT floats, so the pull-down carries no current while the pull-up
holds Q high.

Trip point of a restore that holds Q
------------------------------------

Once Q is high the footer switch is open and nothing pulls Q low, so an upward DC sweep of RBL
starts in that state and finds no trip point. The sweep now runs down from VDD and takes Q rising
through VDD/2. In the HSPICE compatibility mode that the benches run in, the sweep down still let
Q jump between its two states from one point to the next (high at 1.789 V, low at 1.786 V). With
ngspice's noopiter option it gives one clean step. The present inverter gave 0.940 V at typical
in both directions.

Read energy above the present design with the long pull-down
------------------------------------------------------------

With the pull-down at 0.42/0.5 the cut-off saved 7.5 fJ on VDDB at typical, but the inverter on
Q, its load on Q_B and the reset device on REV_B cost about 8 fJ, and the read energy came out at
65.0 fJ against 64.5 fJ. In series with the footer switch a 0.42/0.15 pull-down gives the same
trip point, near 0.93 V, with 1.8 fF less on RBL. The read energy fell to 62.8 fJ, and to 66.4 fJ
from 74.6 fJ at fs_cold, where the restore's fight while RBL falls slowly is the largest part.

Model bench finding nothing on RBL
----------------------------------

On the schematic netlist the model bench stopped with "no device channel ends on the column's
RBL". Its netlist reader split nrd='0.29 / W' into three words and took the last one for the
device's model, so no MOSFET was recognised. A quoted parameter value is now one word.

Read energy above the starting design on the extracted column
-------------------------------------------------------------

The cut-off as first drawn read a 1 for 71.1 fJ at typical on the extracted column, against
68.7 fJ before it, although the schematic had given 62.8 fJ against 64.6 fJ. The extracted
wiring on Q, Q_B and FOOT added 5.7 fJ on VDD that the schematic does not estimate. The header
went from 0.84/0.15 to 0.42/0.15, which also takes a gate off REV_B, and the lvt pull-up from
0.5/0.35 to 0.42/0.35. The extracted read then cost 68.8 fJ.

Two footer diodes in series
---------------------------

A stack of two 8/0.5 lvt diodes raised V_low to 0.77 V at typical. Every read after the first at
slow_cold and fs_cold stopped with RBL at 1.31 and 1.38 V, and the restore's pull-down, held on
by V_low, cost 497 fJ a read at typical. A single diode was kept.

Narrow footer
-------------

A 2/0.5 lvt footer raised V_low by only 0.04 V, because it loses its strength while the read
current flows. VS then rose under the read, reads took 7.1 ns at slow_cold and 8.6 ns at
fs_cold, and the restore's longer crowbar cost 100 fJ at fs_cold. Short or narrow footers of the
same kind cost 70 to 205 fJ in the second attempt. A long footer gate was used instead, which
holds VS like a reservoir.

Long footer with a slow settling
--------------------------------

Footers of 4/14 and 8/8 hold so much charge on VS that V_low keeps climbing over ten reads or
more, while the access bench takes the worst of five reads and the energy bench the second of
three. The benches would then not see the steady read, so these footers were not used.

Raised clamp under mismatch
---------------------------

With a 3/9 lvt footer and the restore unchanged, two of 30 mismatch samples at fs_cold took 11.4
and 11.6 ns to read. A weak read stack starts each read with VS still charged from the last one,
at about 1 uA. An always-on 0.42/4 nfet under the pull-down raised the trip point from 0.94 to
1.12 V at typical and brought the worst sample to 8.4 ns. The ratio stayed at 0.649, and that
attempt was not kept. A 2/12 footer in the second attempt failed the same way (15.2 ns at
fs_cold), and a 3/12 footer met it at 9.1 ns with a ratio of 0.613.

Short pull-down at the hot corners
----------------------------------

In the second attempt, a single 0.42/0.15 pull-down lowered the trip point and passed 57 to
112 nA through a held read at sf_hot and fast_hot, with V_low raised by the long footer. Two
0.42/0.15 devices in series fixed both. The cut-off that was kept needs neither, because its
pull-down path opens once Q has risen.

Standby operating point at fast_cold
------------------------------------

At ff, 1.98 V and -20 C the standby bench's operating point stayed in ngspice's gmin stepping for
more than 15 minutes. The kit's nfet bins there have a negative DIBL coefficient (ngspice warns
that Eta0 is negative about 2,000 times in that run, and not once at fast_hot).
Every node of the bench is now tied to ground through 1e15 ohm, about 10 pA in all. The
operating point converges, the run takes about 15 minutes at that corner and 2.5 minutes at
fast_hot, and the fast_hot figure did not move (0.998 uA).

Sense margin at sf_hot under mismatch
-------------------------------------

The first CI run of the drawn cut-off (commit 8162375) missed sense_margin_every_corner in one
of 150 samples: 114 mV at sf_hot, against 150 mV. With the cut-off, V_low is set by the charge
that RBL shares with VS once the footer switch opens, and it hardly follows the trip point (0.485
to 0.513 V over 30 samples at sf_hot on the schematic, while the trip point ranged from 0.618 to
0.777 V). The trip point's spread comes mostly from the short pull-down (0.42/0.15), so the
samples with a strong pull-down had the least margin. A pull-down of L = 0.3 fixed it but cost
3.9 fJ a read at typical, and a wider lvt pull-up did not help. An nfet of 0.42/1 with its gate
on VDD, in series under the pull-down, lifts the trip point and damps the pull-down's threshold
mismatch without any gate on RBL. On the schematic the worst of 30 samples at sf_hot went from
106.7 to 204.9 mV, and the read energy at typical did not move (59.81 fJ against 59.88 fJ).

Slow read under mismatch at fs_cold
-----------------------------------

After the always-on nfet under the pull-down, the access bench with 30 mismatch samples (`make
mismatch JOBS=4`, commit edf8d81) gave 13.3 ns at fs_cold in one sample, against the 10 ns of
read access, and 9.4 ns at slow_cold. The first read of that sample took 1.6 ns; the four after
it took 13.3 ns. The footer diode drains VS only down to about 0.39 V between reads at -20 C, so
each later read starts with VS there, the weak read stack's source rises to 0.51 V, and RBL fell at
0.04 V/ns. The always-on nfet was not the cause: in the same sample, with that nfet made a near
short in the netlist, the read took 14.5 ns. The earlier mismatch run (commit 5f8b247) had drawn no
sample that weak.

A footer of twice the width (16/0.5) holds VS lower and took the sample to 8.5 ns, but alone it
added 0.7 fJ on VDDB at typical. A shorter footer is weaker, not stronger: at L = 0.25 the same
sample took 22 ns, because the kit's lvt nfet has a higher threshold at short L. The VDDB cost was
found at the precharge edge: REV_B rose with CLK, about 0.3 ns before the read wordline was off,
so the restore's FOOT reset drained RBL and VS through the open read stack, 46 mV of RBL swing
every read. REV_B now comes from a copy of the precharge gate and rises with precharge. Together
the two changes keep VDDB where it was and save 2.5 fJ on VDD at typical. The first try took REV_B
from PRE_B itself, which cut the precharge margin at fast_hot from 41 to 30 ps, so a minimum copy
of the NAND gate drives it instead (43 ps).

Unpowered periphery in the two-read variant
-------------------------------------------

The first periphery2r subcircuit had 101 ports with VDD last, and the dual-read bench read 9 of
its 18 bits. ngspice-45 silently replaced the node VDD on that instance line by the value of the
parameter vdd, because the node stood past the 100th position of the line and its name matched a
.param. A plain resistor subcircuit shows the same: 100 nodes work, 101 fail, and only when such
a parameter exists. VDD and VSS now come first in the port lists of periphery2r and array2r,
whose instance lines are longer than 100 nodes, and the dual-read bench reads all 18 bits at
every corner.

Slow sense deck of the two-read variant
---------------------------------------

A copy of LISRF's sense deck on column2r took 170 s a run, so 90 mismatch samples would have
taken about half an hour of CPU more than the variant's share of CI allows. Most of it was the
trip-point sweep, whose every point costs about as much as an operating point. The deck now has
a first precharge of 10 ns, a time step of 0.1 ns and a sweep in 4 mV steps down to 0.3 V, and
takes about 40 s a run. Against a 20 ps step and a 1 mV sweep, V_low reads 1.6 mV low and the
trip point 1.5 mV high at typical. Coarser settings were tried and dropped: a 0.5 ns step read
V_low 37 mV low, and a 20 mV sweep step let Q jump at 1.17 V against a trip point of 0.96 V.

Slow clock bench of the two-read variant
----------------------------------------

With a 50 ps step limit the variant's clock bench took 332 s at fast_hot, most of it in the flat
phases. A limit of 0.25 ns moved its timing figures by 20 ps or less (precharge margin at
fast_hot 0.169 against 0.161 ns) and takes about 95 s a corner.

Bench time-outs in the sign-off
-------------------------------

The first CI run with the variant (commit 4d54a0c) ended in an error on signoff/lisrf.toml after
89 minutes of its spec check, with no row missed: 48 of the 150 sense runs, the column_read run,
all five decoder runs and the clock run at fast_hot had not finished within their minutes keys.
On this machine, alone, one sense run took 201 s at slow_cold and the decoder bench 6.4 minutes
at typical, and eight runs at once took about twice as long each, while the keys had been set on
faster runs. The sense deck's first precharge now lasts 10 ns, its time step is 0.1 ns and its
trip sweep takes 4 mV steps down to 0.5 V, which takes a run from 201 s to 52 s at slow_cold
(nominal margin 376.92 against 375.53 mV, the trip point reading 1.6 mV high; at typical 464.96
mV and at fast_hot 579.39 mV, commit 6f81e93 with the deck changed). The decoder deck's time step
is 0.2 ns (2.3 minutes, still no function error or missed measure), and the column_read deck's is
0.1 ns (rbl_capacitance 13.96 fF). Every bench's minutes key was set again with room for eight
runs at once.

The sign-off's second overrun, and a trip sweep of operating points
---------------------------------------------------------------------

The CI run of commit 0ad9a3e failed after 74 minutes, before signoff/lisrf2r.toml started: the
spec check of signoff/lisrf.toml failed, and its faults check then refused the keeper-switch
fault because spec:model_energy had failed without the fault too. Only the tail of that run's
output was read, which does not name the other failed rows. Alone on this machine the model
bench takes 3.2 minutes at typical and meets model_energy (68.3 fJ, `signoff sim
signoff/lisrf.toml model --corner typical -j 1`); its key was 10 minutes, the sense runs of the
interrupted CI run of 52b080c took 60 to 140 s each against 19 s alone, and the five critical
runs 22 to 24 minutes each against a key of 25, so time-outs under load are the likely cause.
Cause: the decks cost more CPU than eight cores give in the time. The sense deck's trip sweep
spent 11 of a run's 19 s in 326 DC points, each a full gmin-stepping operating point because of
noopiter, and the full-array benches solved the whole array with ngspice's default sparse
solver at a 1 ns step limit through 100 ns cycles.
Fix: the sense decks (LISRF and the variant) take the trip point from a 10 us downward ramp of
the forced bitline with the controls held (0.3 mV below the DC sweep's at slow_cold, at a quarter
of its cost; nominal margin at slow_cold 375.13 against 376.92 mV; a run 12.5 s against 52 s);
the array, address, critical and dual-read benches use KLU and a 5 ns step limit (array at
typical 8.9 against about 28 minutes, all 256 bits and no Q idle error, array power 23.87 uW;
critical at typical 258 against 560 s, the same bits_correct and q_idle_errors; dual_read2r at
slow_cold 59 s, 18 bits). The model bench's key is now 15 minutes, the array and address keys
40, each about four times the bench's time alone.

The first CI run with the ramp (commit 686c12f) failed sense_margin_every_corner: 6 of its 150
runs (five at typical, one at sf_hot) found no trip point. Cause: with the header on from time
0, the operating point held Q high, the state that the open footer switch keeps, so Q never
rose during the ramp. Fix: the header is off for the first 5 ns of the ramp run, which grounds
the footer and gives an operating point with Q low, as the read cycle does before it evaluates.
The six runs then gave 339 to 521 mV, and two runs that had passed moved by 0.3 mV or less.
The same run took 21 minutes for the spec check of signoff/lisrf.toml (array 13.5 minutes,
sense runs 13.5 s on average, critical 4.3 to 5 minutes, model 3.7 to 4.3 minutes each).

Model testbench keeping the model's defaults
--------------------------------------------

The first test of the two-read model's testbench left one parameter macro out and expected the
compile to fail. Icarus 13 warned that the macro was undefined, took it as empty, and the empty
parameter override kept the model's default, so the run passed with no error. LISRF's model
testbench passes its parameters the same way. The variant's testbench now wraps each macro in
parentheses, which makes a missing one a syntax error, and the model run of both model benches
refuses a compile that reports an undefined macro.

Model losing the X of a hold violation
--------------------------------------

An input that changed in the hold window set LISRF's model output to X at once, but the read
that the falling edge had already scheduled for the access time then wrote the stored word over
it, so a hold violation before the access time read back as a clean word. The model now also
schedules the X at the access time, as the two-read model does from the start. A testbench case
of the input window (a hold broken before and after the access time, and a setup broken) runs on
each model in the pytest suite; on the old LISRF model it counts one error.

Variant over its CI time with the model bench
---------------------------------------------

The first CI run with the variant's model bench (commit 4bd4851) passed every row, but
signoff/lisrf2r.toml took 18 minutes (spec check 999 s, faults check 82 s) against the 15 that
the plan gives the variant. Cause: the model bench runs the access bench's deck at every corner
to take its parameters and its transistor access, and the access bench ran the same deck again,
so five runs of about three minutes were spent twice, and under a full machine every run takes
about 1.7 times its time alone. Fix: the access deck runs only in the model bench, which prints
the access bench's figures for the access rows, and the deck runs with KLU (182 s against 245 s
for the whole model bench alone at typical, the same access and bitline capacitance, output hold
1.441 against 1.457 ns). The CI run of 7da1647 then took 15.1 minutes for the variant (823 s and
83 s), 6 seconds over the plan's share, and that of 25a8926, on the same decks, 14.2 minutes (779
s and 75 s). Shortening the three 160 ns transients of the sense decks
with a coarser step was tried on copies of three runs of the 4bd4851 run's sense2r decks and
left out: a 0.5 ns step limit moved the evaluated bitline level by up to 36 mV (margin 441 to
477 mV at typical), and 1 ns moved the margin of fs_cold sample 20 from 187 to 161 mV.

Variant's access tail with mismatch
-----------------------------------

Thirty fixed-seed mismatch samples of the variant's model bench at fs_cold (``signoff sim
signoff/lisrf2r.toml model2r --corner fs_cold --samples 30 -j 8``, on the decks of 25a8926, about
31 minutes on eight cores) found one sample (2) whose port A reads in 10.84 ns on the fourth read
with port B holding a 1, over the 10 ns access limit. Its row-15 read stack on port A conducts
about 1.0 uA from 2 to 6 ns into the read against 2.0 uA without mismatch, the keeper takes less
than 0.1 uA, and the bitline reaches only 0.78 V at the end of the phase. The weak part (access
device, read device or the footer's hold on VS) has not been separated. Fix: not made yet. The
item stands on signoff/pending. Two other samples (9 and 18) stopped the model bench: the restore
switched with the bitline above the trip point that the trip deck gave for the same sample
(0.955 against 0.926 V on port A of sample 9), which suggests that the two decks do not draw the
restore's mismatch alike. The model bench is used without mismatch in the sign-off.

Kit cell loaded in place of the write driver
--------------------------------------------

The first run of the write driver's layout script reported 93 Magic DRC errors and a bounding
box of 7.37 by 10.06 um. Cause: the kit's magicrc puts the SKY130 SRAM macros on Magic's search
path, and they hold a cell named write_driver, so ``load write_driver`` opened that cell and the
new shapes were drawn into it. Fix: both leaf scripts create their top cell empty with
``cellname create`` before they load it, and the driver then drew with no DRC error at 6.43 by
4.64 um.

Split stack in the drawn clock driver's NAND2
---------------------------------------------

The first drawn clock driver failed LVS (``signoff extract signoff/leaves.toml clock_driver``):
23 nfets in the layout against 21 in the schematic and one net more. The replica's gate NAND2
has its 2 um stack devices (M5, M6) drawn as two fingers each, and each pair of fingers had its
own stack node, so netgen saw two series stacks that it cannot merge into the schematic's one.
Fix: both stack nodes are contacted and joined on met1 (R_GATE_S), which makes the fingers
parallel, and LVS matches.

Clock bench of the drawn leaves without its latches and decoders
----------------------------------------------------------------

The first run of the clock bench from signoff/leaves.toml (``signoff sim signoff/leaves.toml
clock --corner typical -j 1``) stopped in 5 s on ngspice's "unknown subckt" for input_latch,
because that configuration listed only the column's cells and the clock driver. Fix: input_latch
and row_decoder are listed in its library cells too, so the bench takes their schematics, as in
signoff/lisrf.toml.

Substrate tap out of reach in the row decoder
---------------------------------------------

The first drawn row decoder had one substrate tap a row, between the NOR3's nfets and the first
inverter's nfet. Magic's full rules flagged the last inverter's nfets in rows 6 to 9 (LU.2): the
check grows the tap's reach around wells, never across them, and the inverters' well runs the
whole height of the decoder between that tap and the last nfet. Fix: a second substrate tap on
the array edge of every row, beside the last nfet, which widened the slice from 13.50 to 13.75 um.

PRE_B and REV_B wiring left out of the energy bench
---------------------------------------------------

The energy and access benches stood in for the other 15 columns with schematic precharge and
sense-restore cells, which carry the gates on PRE_B and REV_B but none of the wiring that each
drawn column puts there: 1.93 fF on PRE_B and 1.97 fF on REV_B, 0.76 fF of it between two
adjacent met1 tracks. The two nets switch in opposite directions at both clock edges, so that
coupling was charged through twice the swing. The bench metered less than half of the charge
that the array draws on PRE_B and REV_B, and read_energy passed at 69.1 fJ at typical. With
15 columns' wiring from the column's extraction beside the cells, the same column read at
84.5 fJ against the 80 fJ limit (``signoff sim signoff/lisrf.toml energy --corner typical -j
1`` at commit f330e1d; a copy of the deck with 15 extracted columns gave 84.9 fJ). Fix: REV_B
crosses the column on met3, which it reaches through a via stack at its pick-up, and PRE_B on a
minimum met1 track. The wiring fell to 1.39 fF on PRE_B and 1.55 fF on REV_B, 0.085 fF of it
between them, and the read to 78.3 fJ (the same command at commit 3291695). A copy of the
script with both tracks at minimum width on met1, at their old heights, still gave 0.59 fF
between them, and one with PRE_B on met3 and REV_B on met1 read at 79.0 fJ. The redraw costs
0.5 fJ on VDDB, because PRE_B, no longer beside REV_B, couples more into RBL, so the stretch row
energy_ratio moved from 0.604 to 0.611.
The two-read variant's estimates had left out the same wiring. With each column's PRE_B, REV_BA
and REV_BB wiring estimated from the redrawn LISRF column, its read costs 84.1 fJ a port at
typical against 80 fJ (``signoff sim signoff/lisrf2r.toml energy2r --corner typical -j 1`` at
commit 9285923, 70.9 fJ before), and energy_per_port stands on the pending list until the
variant's column is drawn.

Restore and precharge cells in the drawn leaves' clock bench
------------------------------------------------------------

When the clock bench first took the 16 columns' gates as precharge and sense-restore cells, the
CI run of commit 37a9a0e failed signoff/leaves.toml on clock_function ("precharge,
sense_restore has no layout yet"): that configuration is of kind analog and judges a row only
on drawn cells, and the precharge and restore are drawn inside the column, not as leaves of
their own. Fix: the bench carries their gate charge as capacitors (c_gate_pre_b and
c_gate_rev_b in netlist/loads.spice) beside the in-column wiring.
