Timed model
===========

model/lisrf.sv is a timed real-number SystemVerilog model of the macro. It has the macro's ports
and its cycle: inputs are taken at the falling edge of CLK, a read of a stored 1 raises Q after
the access time, and Q falls again after the rising edge. Logic benches, such as the March C-
controller's, use it in place of the transistors. Its parameters are measured on the read path
at each corner by the model bench, and the model's access time is compared there with the
access circuit's.

Ports and behaviour
-------------------

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz. High: precharge. Low: evaluation
   * - RE, RA[3:0]
     - input
     - read enable and read address
   * - WE, WA[3:0], D[15:0]
     - input
     - write enable, write address and write data
   * - Q[15:0]
     - output
     - read data, low outside a read

Every input is sampled at the falling edge of CLK and must be stable from T_SETUP before that
edge until T_HOLD after it. A change inside the window makes the cycle's read return X on Q and
its write leave X in the addressed word (in every word if the address is unknown). A read
drives the stored word onto Q at the access time after CLK falls, and Q returns to 0 at T_QHOLD
after CLK rises. A read of the word that is being written in the same cycle returns X, because
the transistors do not define it.

The access time follows the read path of a column:

   t_access = T_WL + C_RBL x (VDD - V_TRIP) / I_READ + T_RESTORE

With C_RBL in fF, the voltages in V and I_READ in uA, the middle term comes out in ns. The
model also counts energy_fj, E_READ for every bit read as 1, and reads and ones_read. Reads of 0,
writes and standby cost nothing in the count.

Parameters
----------

The defaults are the typical figures (tt, 1.8 V, 27 C) of the run named in the model's source,
so a logic bench runs without naming a corner. To model another corner, override all of them
with the figures of the model bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 13 7 35 45

   * - Parameter
     - Unit
     - Meaning
     - How the model bench measures it
   * - VDD
     - V
     - supply
     - the corner's supply
   * - T_WL
     - ns
     - CLK falling to RWL15 rising, both at VDD/2
     - bench/model_wordline.sp: clock buffer, input latches, clock driver and read decoder,
       with the column's read-stack gates and the wordline wire and gates of the other 15
       columns on every wordline, on the fourth of four consecutive reads of row 15
   * - C_RBL
     - fF
     - read bitline capacitance
     - bench/model_column.sp: the charge that the bitline supply (VDDB) delivers in the precharge
       after the fourth read, less its standing leakage, over the RBL swing
   * - V_TRIP
     - V
     - sense-restore trip point
     - bench/model_column.sp: RBL forced through 1 ohm with the restore header on, swept down in DC
       until Q rises through VDD/2, as the sense bench does it
   * - I_READ
     - uA
     - mean net current out of RBL while it falls from VDD to V_TRIP
     - bench/model_column.sp: the channel currents of every device on RBL (read stacks out,
       precharge and keeper in), summed and averaged from RWL15 at VDD/2 to RBL at V_TRIP on
       the fourth read, so the keeper's share is in it
   * - T_RESTORE
     - ns
     - RBL at V_TRIP to Q rising through VDD/2
     - bench/model_column.sp, the fourth read
   * - E_READ
     - fJ
     - supply energy per column per read of a 1
     - the energy bench's circuit (bench/energy.sp) and measurement (measure/energy.py with
       the energy bench's options), so contention and leakage are in it
   * - T_QHOLD
     - ns
     - CLK rising to Q falling
     - the access circuit's q_hold measurement. The model is not judged on it
   * - T_SETUP, T_HOLD
     - ns
     - input window around the falling edge
     - not measured. They are the macro's stated setup (2 ns) and hold (3 ns)

Every measurement is made on the fourth of four consecutive reads, because VS keeps its charge
from one read to the next and later reads start with less overdrive on the stack. The column
deck drives RWL15, PRE_B and REV_B from sky130_fd_sc_hd buffers and loads Q with a flip-flop
D pin, as the sense bench does.

Model bench
-----------

The model bench is a command bench of signoff/lisrf.toml, and its rows are model_agreement (the
access time within 15% of the transistors, at every corner) and model_energy (the model's
energy_fj at most 80 fJ, at typical). It needs the cells and the drawn column, so build them
first and then run one corner:

.. code-block:: sh

   make cells layout
   signoff sim signoff/lisrf.toml model --corner fs_cold -j 1 --out build/sim/model-fs_cold

``make model CORNER=fs_cold`` does the same. At the corner that signoff gives it, measure/model.py
runs these steps one after the other, each ngspice run on one thread:

#. It reads the column from $SIGNOFF_NETLIST and lists the devices with a channel end on RBL.
#. It runs bench/model_column.sp and bench/model_wordline.sp and measures the parameters.
#. It runs bench/energy.sp and measures E_READ.
#. It runs bench/access.sp and measures the worst of its five reads, as the access bench does,
   for transistor_access_ns, and the output hold for T_QHOLD.
#. It compiles the model with bench/model_tb.sv in Icarus (iverilog -g2012) with every parameter
   given as a macro, and runs it. The testbench writes 16'hffff into word 15, reads it in four
   consecutive cycles and prints the worst delay from CLK falling to Q[0] rising, which is
   model_access_ns, and the model's own energy count per bit read as 1, which is energy_fj.

Each deck is written into the run folder with the corner's header and cells included. signoff
gives a command bench the column extracted by Magic, as a flat netlist, so the script renames
the bitcell probes of the decks (xcol.x15.q becomes xcol.x15_q). It prints its progress on
stderr and these figures on stdout:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - access_error_pct
     - the absolute difference of model_access_ns and transistor_access_ns, in percent of the
       latter
   * - model_access_ns
     - the model's access time in Icarus
   * - transistor_access_ns
     - the access circuit's worst of five reads
   * - energy_fj
     - the model's energy per bit read as 1
   * - t_wl_ns, c_rbl_ff, i_read_ua, v_trip_v, t_restore_ns, q_hold_ns
     - the parameters given to the model
   * - t_evaluate_ns
     - the middle term of the access time, for reading the balance of the equation

The script prints no figure and exits with 1 when a simulation fails, a raw file is missing,
the bitline never reaches the trip point, the data output never rises or the testbench counts
an error. A run takes about 1.7 minutes on one core at every corner.

Results
-------

The column has changed since these runs (the read-path cut-off, the always-on nfet under the
restore's pull-down, the wider footer and REV_B rising with precharge). The model's agreement on
the column as drawn now is in the datasheet's corner table, from the sign-off run that it names,
and the defaults in model/lisrf.sv come from the model bench at typical in the CI run of
2b885c2 (access within 1.29 % of the transistors, E_READ 78.35 fJ).

These runs were made at commit 68cbe7d, after ``make clean`` and ``make all``, one corner at a
time with ``signoff sim signoff/lisrf.toml model --corner CORNER -j 1``. The parameters and
transistor_access_ns come from the extracted column inside schematic periphery, and
model_access_ns from the model in Icarus. energy_fj is the model's count, equal to the energy
bench's figure on the extracted column. signoff labels every figure of this configuration "on
the schematic".

The parameters given to the model:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - t_wl_ns
     - c_rbl_ff
     - i_read_ua
     - v_trip_v
     - t_restore_ns
     - energy_fj
     - q_hold_ns
   * - typical
     - 0.515
     - 13.68
     - 24.14
     - 0.944
     - 0.205
     - 68.59
     - 1.327
   * - slow_cold
     - 0.824
     - 13.52
     - 3.747
     - 0.851
     - 0.575
     - 52.81
     - 1.993
   * - fast_hot
     - 0.377
     - 13.67
     - 57.13
     - 1.044
     - 0.131
     - 101.4
     - 1.006
   * - fs_cold
     - 0.642
     - 14.27
     - 2.716
     - 0.957
     - 0.467
     - 78.85
     - 1.566
   * - sf_hot
     - 0.681
     - 13.09
     - 27.40
     - 0.801
     - 0.258
     - 53.92
     - 1.664

The access times, with model_agreement met at every corner and model_energy (typical) met at
68.59 fJ:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - t_evaluate_ns
     - model_access_ns
     - transistor_access_ns
     - access_error_pct
   * - typical
     - 0.485
     - 1.205
     - 1.239
     - 2.73
   * - slow_cold
     - 2.774
     - 4.173
     - 4.229
     - 1.31
   * - fast_hot
     - 0.224
     - 0.732
     - 0.748
     - 2.10
   * - fs_cold
     - 3.485
     - 4.593
     - 4.653
     - 1.30
   * - sf_hot
     - 0.391
     - 1.330
     - 1.373
     - 3.11

The model is faster than the transistors at every corner, by 16 to 60 ps. The choice of read
does not cause it, because the access circuit's reads after the first agree to within 0.5 ps at
typical, fs_cold and sf_hot. The likely cause is the wordline edge: the access circuit's
decoder raises RWL15 from 10% to 90% of VDD in 0.16 to 0.21 ns, the column deck's buffer in
0.09 to 0.11 ns, so the stack reaches its full current later after RWL15 passes VDD/2 in the
access circuit.
The fast_hot energy is limited by no row (design review, finding 19).

Planted fault
-------------

tests/faults/keeper_switch_on.patch ties the keeper switch's gate to VSS in cells/precharge.sch
and in layout/column.tcl, so the diode-connected keeper sources current into RBL through every
evaluation. With it applied to a copy of commit 01a4e05 and ``make cells layout`` run there, the
drawn column stayed clean in Magic's DRC and its extracted netlist carried the switch on VSS.
The model bench at typical then gave energy_fj = 128.8 fJ, against the 80 fJ of model_energy,
and an access time of 1.188 ns against 1.224 ns from the transistors. ``signoff run
signoff/lisrf.toml --only faults -j 1`` at commit 68cbe7d planted it in its own copy and
reported model_energy failed at 128.793 fJ (at most 80) at typical. That run was stopped
during its reference run of every row on the clean copy, so it gave no verdict.

Two-read variant
----------------

model/lisrf2r.sv models the two-read variant lisrf2r. It has LISRF's cycle, setup and hold, and
one write port, and it reads two words in one cycle through its ports A and B. Its model bench
(measure/model2r.py) is a command bench of signoff/lisrf2r.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz. High: precharge. Low: evaluation
   * - REA, RAA[3:0]
     - input
     - read enable and read address of port A
   * - REB, RAB[3:0]
     - input
     - read enable and read address of port B
   * - WE, WA[3:0], D[15:0]
     - input
     - write enable, write address and write data
   * - QA[15:0], QB[15:0]
     - output
     - read data of ports A and B, low outside a read

Both ports may read any words in one cycle, the same word included. A port that reads the word
being written in the same cycle returns X, and the other port still returns its own word. A
change inside the input window spoils the cycle as in LISRF's model: a change in the hold window
gives X on every enabled port, kept through the access time, and a change in the setup window
makes every enable unknown, so both ports give X.

Each port has its own access time, with its own parameter set:

   t_access,A = T_WL_A + C_RBL_A x (VDD - V_TRIP_A) / I_READ_A + T_RESTORE_A

   t_access,B = T_WL_B + C_RBL_B x (VDD - V_TRIP_B) / I_READ_B + T_RESTORE_B

The model counts energy_fj column by column. A column read as 1 on one port costs E_READ_A or
E_READ_B, and a column read as 1 on both ports costs E_READ_BOTH on each. A port that reads a 0
in a column counts as idle there. It also counts reads_a, reads_b, ones_read_a and ones_read_b.

Parameters
~~~~~~~~~~

The defaults are the typical figures of the run named in the model's source. Every figure is
taken at the corner that signoff gives, in the variant's own access bench (bench/access2r.sp),
with each port on its own bitline supply (VDDBA, VDDBB).

.. list-table::
   :header-rows: 1
   :widths: 20 7 73

   * - Parameter
     - Unit
     - How the model bench measures it
   * - T_WL_A, T_WL_B
     - ns
     - CLK falling to RWLA15 or RWLB15 rising, both at VDD/2
   * - C_RBL_A, C_RBL_B
     - fF
     - the charge that VDDBA or VDDBB delivers in the precharge after the read, less its
       standing leakage, over the bitline's swing
   * - V_TRIP_A, V_TRIP_B
     - V
     - bench/model2r_trip.sp: both bitlines of the column forced through 1 ohm with the
       restores' headers on and ramped from VDD to 0.3 V over 10 us, as the variant's sense
       bench does it. The trip point is the level at which QA or QB rises through VDD/2
   * - I_READ_A, I_READ_B
     - uA
     - the channel currents of every device on the bitline (read stacks out, precharge and
       keeper in), averaged from the wordline at VDD/2 to the bitline at the trip point
   * - T_RESTORE_A, T_RESTORE_B
     - ns
     - the bitline at the trip point to QA or QB rising through VDD/2
   * - E_READ_A, E_READ_B, E_READ_BOTH
     - fJ
     - the energy bench's circuit (bench/energy2r.sp) and its post command's measurement, the
       cases energy_one_port_a_fj, energy_one_port_b_fj and energy_both_ports_fj
   * - T_QHOLD
     - ns
     - the access bench's q_hold_ns. The model is not judged on it
   * - T_SETUP, T_HOLD
     - ns
     - not measured. They are the macro's stated setup (2 ns) and hold (3 ns)

The access bench reads row 15 on each port four times in two cases: the other port reading a 1,
so that both bitlines fall together, and the other port holding its precharged 1, so that the
coupling capacitor between the bitlines loads the falling one. The model bench takes a full
parameter set of each port on the fourth read of each case, works out the model's access time
from each set, and gives the port the set that makes it slower. The transistor access time
takes no part in the choice. At every corner run so far both ports took the set of the other
port holding a 1, which is also the slower case on the transistors.

Model bench
~~~~~~~~~~~

Build the cells first and run one corner:

.. code-block:: sh

   make cells netlists
   signoff sim signoff/lisrf2r.toml model2r --corner fs_cold -j 1 --out build/sim/model2r-fs_cold

``make model2r CORNER=fs_cold`` does the same. measure/model2r.py runs these steps, each
ngspice run on one thread:

#. It reads column2r from $SIGNOFF_NETLIST and lists the devices with a channel end on RBLA
   and on RBLB.
#. It runs bench/model2r_trip.sp for both trip points.
#. It runs the access bench's deck (bench/access2r.sp) as it stands, with the channel currents
   of those devices, both bitlines and both bitline supplies saved into a second raw file. It
   measures the access figures on the deck's own raw file with measure/access.py (fourth of
   four reads of each port in each of its two runs), takes the bitline capacitance that the
   deck prints, and takes each port's two parameter sets from the second raw file.
#. It runs bench/energy2r.sp and measures it with measure/energy.py and the options of the
   first energy2r post command.
#. It compiles the model with bench/model2r_tb.sv in Icarus with every parameter given as a
   macro, and runs it. The testbench writes a word of ones and a word of zeros, reads them as
   the access bench does (both ports the ones, then port A the ones beside port B the zeros,
   then the swap), checks every output, and checks that a port reading the word being written
   gives X while the other does not.

The access deck runs only here, once a corner, so the rows access_every_corner_2r, q_hold_2r,
precharge_overlap_2r and rbl_capacitance_2r take the figures that the model bench prints
(access_ns, q_hold_ns, overlap_ns and rbl_capacitance_ff, with each run and port's access and each
port's capacitance beside them). The energy options are read from the energy2r post command in
signoff/lisrf2r.toml, so the model's energy is what the energy row judges. A run takes about 3
minutes on one core. The access deck runs with KLU since commit c4d0cbe, which took the typical run
from 245 to 182 s (``signoff sim signoff/lisrf2r.toml model2r --corner typical -j 1``, alone) with
the same access figures and an output hold 16 ps shorter (1.441 against 1.457 ns). Before KLU,
alone on this machine at commit 32c92db (``/usr/bin/time``), it took 244.6 s at typical and 229.8 s
at slow_cold, of which the trip deck took 3.1 and 2.5 s, the access deck 174.5 and 162.6 s, the
energy deck 65.3 and 63.2 s, and Icarus 0.1 s.

It prints these figures and the parameters of each port (t_wl_a_ns, c_rbl_a_ff, i_read_a_ua,
v_trip_a_v, t_evaluate_a_ns, t_restore_a_ns and the same for B) and q_hold_ns:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - access_error_pct
     - the worse of access_error_a_pct and access_error_b_pct, each the absolute difference of
       the port's model and transistor access times in percent of the latter
   * - model_access_a_ns, model_access_b_ns
     - each port's access time in Icarus
   * - transistor_access_a_ns, transistor_access_b_ns
     - each port's access time in the access bench, the worse of its two cases
   * - energy_fj
     - the worst of energy_a_fj, energy_b_fj and energy_both_fj, the model's own energy per port
       per bit read as 1 in the testbench's three groups of reads
   * - held_case_a, held_case_b
     - 1 when the port took the parameter set of the other port holding a 1, 0 otherwise

The rows are model_agreement_2r (access_error_pct at most 15%, at all five corners) and
model_energy_2r (energy_fj at most 80 fJ, at typical). ``signoff sim`` prints model_energy_2r
at whatever corner it runs, and exits with 1 at fast_hot, where the read energy is above 80 fJ
and no row judges it. The script prints no figure and exits with 1 when a simulation fails, a
raw file is missing, a bitline never reaches its trip point, an output never rises, Icarus
reports an undefined macro or an error, or the testbench counts an error.

Results
~~~~~~~

These runs were made at commit 32c92db, one corner at a time with ``signoff sim
signoff/lisrf2r.toml model2r --corner CORNER -j 1``. The parameters and the transistor access
times come from the variant's schematic column with the wire estimates of netlist/loads2r.spice,
inside schematic periphery, and the model access times from the model in Icarus. The energies
are the model's count, equal to the energy bench's figures.

The parameters that both ports share, equal on A and B to the digits given:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - t_wl_ns
     - i_read_ua
     - v_trip_v
     - t_restore_ns
     - q_hold_ns
   * - typical
     - 0.539
     - 26.38
     - 0.962
     - 0.288
     - 1.457
   * - slow_cold
     - 0.861
     - 5.229
     - 0.890
     - 0.748
     - 2.158
   * - fast_hot
     - 0.381
     - 56.41
     - 1.060
     - 0.184
     - 1.104
   * - fs_cold
     - 0.649
     - 4.119
     - 1.017
     - 0.575
     - 1.723
   * - sf_hot
     - 0.691
     - 28.37
     - 0.781
     - 0.349
     - 1.796

The parameters that differ between the ports, and the model's energies per port per bit read as 1:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - c_rbl_a_ff
     - c_rbl_b_ff
     - t_evaluate_a_ns
     - t_evaluate_b_ns
     - energy_a_fj
     - energy_b_fj
     - energy_both_fj
   * - typical
     - 16.79
     - 16.74
     - 0.533
     - 0.532
     - 70.3
     - 69.9
     - 62.9
   * - slow_cold
     - 16.62
     - 16.62
     - 2.323
     - 2.322
     - 53.1
     - 52.9
     - 47.3
   * - fast_hot
     - 16.77
     - 16.72
     - 0.273
     - 0.273
     - 107.4
     - 107.0
     - 92.9
   * - fs_cold
     - 17.34
     - 17.28
     - 2.539
     - 2.529
     - 63.4
     - 61.8
     - 55.4
   * - sf_hot
     - 16.19
     - 16.14
     - 0.479
     - 0.477
     - 57.7
     - 56.7
     - 50.6

The access times, with model_agreement_2r met at every corner and model_energy_2r met at
typical (70.25 fJ, port A alone; port B alone 69.89 fJ, both ports 62.87 fJ a port):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - model_access_a_ns
     - model_access_b_ns
     - transistor_access_a_ns
     - transistor_access_b_ns
     - access_error_a_pct
     - access_error_b_pct
   * - typical
     - 1.361
     - 1.359
     - 1.326
     - 1.326
     - 2.62
     - 2.46
   * - slow_cold
     - 3.931
     - 3.931
     - 3.784
     - 3.784
     - 3.88
     - 3.88
   * - fast_hot
     - 0.839
     - 0.838
     - 0.818
     - 0.818
     - 2.58
     - 2.46
   * - fs_cold
     - 3.762
     - 3.752
     - 3.611
     - 3.611
     - 4.19
     - 3.91
   * - sf_hot
     - 1.519
     - 1.517
     - 1.487
     - 1.487
     - 2.15
     - 2.02

The model is slower than the transistors at every corner, by 21 to 151 ps, and the whole
difference is in the middle term, because T_WL and T_RESTORE are taken from the very read that
is compared. C_RBL is the charge per volt over the whole swing, down to V_low, while the
evaluation only covers the swing from VDD to the trip point, over which the bitline gives up
less charge per volt. In the held case at typical, the channel charge from RWLA15 at VDD/2 to
the trip point gives 15.24 fF over that swing, against 16.33 fF over the whole swing down to
V_low and C_RBL_A of 16.79 fF (15.65 fF against 17.34 fF at fs_cold). Part of it is offset because the
bitline starts above VDD, at 1.826 V at typical, coupled up by PRE_B and the wordline as they
rise.
