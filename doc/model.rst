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
and the defaults in model/lisrf.sv come from the model bench at typical on commit e716acb
(access within 0.64 % of the transistors, E_READ 68.32 fJ).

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
