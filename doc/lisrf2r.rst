Two-read variant
================

lisrf2r is LISRF with a second read port on the same reduced-swing bitline scheme. It has one
write port and two read ports, A and B, each with a read bitline, a read-source node, a footer
and a sense-restore of its own in every column. Both ports may read any words in one cycle, the
same word included, beside a write of a third word. A read of the word that is being written in
the same cycle is undefined on either port, as it is in LISRF.

The variant is built from LISRF's leaf cells. Only the bitcell and the clock driver change, and
each has a file of its own (cells/bitcell2r.sch, cells/clock_driver2r.sch). LISRF's cells,
netlists, benches and rows are not touched by it, and it is judged in its own configuration,
signoff/lisrf2r.toml, at LISRF's five corners.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz. High: both ports precharge and every wordline is off. Low: evaluation
   * - REA, RAA[3:0]
     - input
     - Read enable and address of port A
   * - REB, RAB[3:0]
     - input
     - Read enable and address of port B
   * - WE, WA[3:0], D[15:0]
     - input
     - Write enable, write address and write data
   * - QA[15:0], QB[15:0]
     - output
     - Read data of ports A and B, with LISRF's timing
   * - VDD, VSS
     - supply
     - 1.8 V, from 1.62 to 1.98 V

The inputs follow LISRF's timing: launch them on the rising edge of CLK and keep them stable
from 2 ns before the falling edge until 3 ns after it. All 31 inputs pass latches on CLK_LATE.

Circuit
-------

The bitcell (bitcell2r) is the LISRF bitcell with a second read stack, an RWLB access device in
series with a read device gated by the storage node, from RBLB to VSB. Both read devices hang
on the same storage node, so the write must flip it against two read gates. The stacks keep
LISRF's 0.42/0.15 um devices, and the RBLB drain and VSB source are shared with the mirrored
neighbour like port A's.

The column (netlist/column2r.spice) holds 16 of these cells and, for each port, a precharge with
its keeper on a bitline supply of its own (VDDBA, VDDBB), a footer with its own switch and FOOT,
and a sense_restore. A read on one port therefore never cuts or resets the other port's read
path, and each port's bitline energy can be metered apart. VDDBA and VDDBB are joined to VDD at
the array.

The clock driver (clock_driver2r) is LISRF's with three changes. PRE_B drives the precharge
devices of both ports, so its NAND2 has twice the device widths. REV_BB is made from REB and the
minimum copy of the precharge gate by a copy of REV_BA's gate and buffer, so both ports see the
same timing. The CLK_LATE buffer is widened for 31 latches instead of 26.

The top cell (netlist/lisrf2r.spice) places a second read decoder, a copy of the row_decoder,
on RAB and REB, beside LISRF's read and write decoders.

Wire estimates
--------------

The variant's column is not drawn yet, so its benches simulate the schematic column with wire
estimates (netlist/loads2r.spice) as capacitors in the level above the column. RBLA and RBLB run
side by side through the column, separated by a VSS track, and each has its own VS on its other
side. Each bitline carries a coupling capacitor to its VS, one to the VSS track, and one
directly to the other bitline, each as large as the largest RBL neighbour of the drawn LISRF
column (RBL to VS, 1.76 fF in the column's extraction at commit 229a21f). These couplings take
the place of the neighbour part of the RBL wire estimate. The rest of the estimate, 3.9 fF to
ground, is the drawn column's RBL wiring without its two neighbours plus a third wordline
crossing.

PRE_B, REV_BA and REV_BB cross every column as PRE_B and REV_B cross the drawn LISRF column, so
each carries that column's in-column wiring scaled by the width ratio 8.5/6.43: 1.73 fF on PRE_B
and 1.93 fF on each REV_B, and 0.112 fF from each REV_B to PRE_B. The benches hang 16 columns'
worth on the three nets, the simulated column's own included, beside the 20 fF wire estimate
c_clock_wire2r on each. The drawn column is taken to keep REV_BA and REV_BB apart, as LISRF's
keeps REV_B off PRE_B's track, so no coupling is estimated between them.

Note that the direct coupling between the bitlines loads a falling bitline most when the other
port holds its precharged level, so the access row takes the worse of the other port reading a
1 and reading a 0, and the noise row and the high level of the sense row are taken with the
other port discharging in the same cycle.

Full pattern
------------

The whole variant can be run through a write and read pattern at typical. The testbench
(bench/array2r.sp, typed out by scripts/make_benches2r.py) holds the top cell from the
schematic: the input latches, the clock driver, both read decoders, the write decoder, the 16
write drivers and the 16 columns with their wire estimates. Its inputs and Q loads are those of
LISRF's full-array bench. It runs outside CI, because it takes about half an hour on one core:

.. code-block:: sh

   make array2r

This runs ``signoff sim full_array/lisrf2r.toml array2r --corner typical -j 1 --out
build/sim/array2r-typical``. The configuration full_array/lisrf2r.toml includes
signoff/lisrf2r.toml and adds only this bench.

The pattern has 80 cycles at 10 MHz, with word numbers taken modulo 16:

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Cycles
     - Reads
     - Write beside the reads
   * - 16
     - none, both ports idle on the next word
     - checkerboard into every word (0x5555 in even words, 0xAAAA in odd ones)
   * - 16
     - word k on port A, word k+1 on port B
     - word k-1 with the data it holds
   * - 16
     - word k on both ports
     - word k-1 takes the inverse checkerboard, except word 15 in the first cycle, which is
       rewritten because its own reads are still to come
   * - 16
     - word k on port A, word k+1 on port B
     - word k-1 with the data it holds, except word 15, which takes its inverse in the first cycle
   * - 16
     - word k on both ports
     - word k-1 takes the checkerboard back, except word 15 in the first cycle, which is
       rewritten

Every word is therefore read on each port in both data phases, once beside a read of the other
port and once on the same word, and the ports on different words always read inverse data.
Every cell starts opposite to its first write. The expected value of every read comes from the
pattern's record of what each word holds. The last 15 writes are not read back.

A bit is read right when Q is on its side of VDD/2 1 ns before the next rising edge. Q must stay
below VDD/2 on an idle port from 10 ns into the cycle to its end, and on every port from 10 ns
into a read cycle until 1 ns before CLK falls. Every output that crosses VDD/2 in such a window
counts once in q_idle_errors. The bitline supplies are joined to VDD inside the array, so the
power is that of VDD alone, averaged over the 8 us.

The figures below come from the schematic, from one run of ``make array2r`` at commit 4c471a5.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - Typical
   * - bits_correct_a, port A
     - 1024 of 1024
   * - bits_correct_b, port B
     - 1024 of 1024
   * - bits_correct, both ports
     - 2048 of 2048
   * - q_idle_errors
     - 0
   * - power_uw, mean VDD power
     - 40.17 uW
   * - Run time, one core shared with other runs
     - 26 minutes (1559 s of CPU)

No bit was missed. Note that this pattern writes a word in every cycle and reads on both ports
in 64 of its 80 cycles, so its power is not comparable with the array power of LISRF, whose
pattern alternates a write cycle and a read cycle (23.9 uW at typical with its columns
extracted, in the sign-off run of commit be3bdbe).
