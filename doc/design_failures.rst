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
critical word more than once and takes the worst read, and the energy bench measures the second
of three reads.
