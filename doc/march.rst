March C- controller
===================

The March C- controller (rtl/march_controller.sv) tests the 16 words of LISRF through the macro's
own ports. It writes and reads solid data backgrounds (all zeros and all ones), one operation a
cycle, and compares every word that it reads with the value that the March C- sequence expects
there. When the test ends it asserts done, and fail if any read came back wrong, with the address
of the first word that did.

Design
------

Three registers hold the position in the test: the march element, the word address and, within
an element that reads and writes each word, whether the write is next. A combinational step
computes the next position and decodes the operation that it launches, and every signal to the
macro is taken straight from a flip-flop. One address register drives both RA and WA. Because a
cycle never reads and writes, the macro never sees a read and a write of the same word together.
The data register holds the value that is written in a write cycle and the value expected back in
a read cycle, and D carries it on all 16 bits.

A read launched on one rising edge of clk is compared on the next rising edge, while RE and RA
still show that read. The first mismatch sets fail and stores RA in fail_address. Later
mismatches leave fail_address alone, so it always names the first failing word.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's clock (10 MHz)
   * - rst_n
     - input
     - synchronous reset, active low. The test starts on the first rising edge that samples it
       high
   * - re, ra[3:0]
     - output
     - read enable and read address, to the macro's RE and RA
   * - we, wa[3:0]
     - output
     - write enable and write address, to the macro's WE and WA
   * - d[15:0]
     - output
     - write data, to the macro's D
   * - q[15:0]
     - input
     - read data, from the macro's Q
   * - done
     - output
     - asserted when the last read has been compared, and held until reset
   * - fail
     - output
     - asserted by the first wrong read, and held until reset
   * - fail_address[3:0]
     - output
     - word of the first wrong read, 0 while fail is low

Timing
------

Every output is launched by the rising edge of clk, and the macro takes its inputs while clk is
low, so the outputs have half a period to meet the macro's setup before the falling edge. q is
sampled by the rising edge that ends the read cycle.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Time
   * - re, ra, we, wa and d change
     - clock-to-output after the rising edge of clk
   * - macro inputs stable
     - from 2 ns before until 3 ns after the falling edge
   * - q of a read, a stored 1 rising
     - 1 to 5 ns after the falling edge
   * - q sampled
     - next rising edge. Q holds at least 0.5 ns after it
   * - rst_n sampled
     - every rising edge, with the setup and hold of any flip-flop input

rst_n must be launched from the clk domain, because the controller has no reset synchronizer.

March C- sequence
-----------------

The elements run in this order, the two either-order elements with ascending addresses.

.. list-table::
   :header-rows: 1
   :widths: 8 22 20 15 35

   * - Element
     - Operations
     - Addresses
     - Cycles
     - Launched by edges
   * - 1
     - w0
     - either (0 to 15)
     - 16
     - 0 to 15
   * - 2
     - r0, w1
     - ascending
     - 32
     - 16 to 47
   * - 3
     - r1, w0
     - ascending
     - 32
     - 48 to 79
   * - 4
     - r0, w1
     - descending
     - 32
     - 80 to 111
   * - 5
     - r1, w0
     - descending
     - 32
     - 112 to 143
   * - 6
     - r0
     - either (0 to 15)
     - 16
     - 144 to 159

Edge 0 is the first rising edge that samples rst_n high. The test takes 10n = 160 operation
cycles. Edge 160 samples the last read and asserts done, so done is high 160 periods (16 us at
10 MHz) after the first write is launched. After done, re and we stay low.

Running the bench
-----------------

The march bench (bench/march.py) is a command bench of signoff/lisrf.toml with no corners, since
it simulates the SystemVerilog model of the macro (model/lisrf.sv) at its typical defaults. You
need Icarus Verilog (iverilog and vvp) and Yosys with read_slang on the PATH. Run it with either
of these, from the project root:

.. code-block:: sh

   make march
   signoff sim signoff/lisrf.toml march --out build/sim/march

You can also run ``python3 bench/march.py`` by itself, which works in build/march, or give it
another case list with ``--cases FILE``. The script synthesises the controller with Yosys, runs
the fault-free march and every fault case in Icarus, runs the reset test, and reports each case as
it goes. It exits non-zero, and prints no figure, when a tool is missing, a compile or a run fails,
Icarus reports an error, a bench stops before its end or leaves out a figure, or the case list
cannot be read.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - failures
     - errors of the fault-free runs on the source and on the Yosys netlist (a wrong operation,
       an unknown output, done not at edge 160, or fail set), plus each fault case whose outcome
       or failing address differs from the case list
   * - unknown_outputs
     - output bits that are X or Z after any rising edge of the reset test, on the source and on
       the Yosys netlist
   * - detected, injected
     - fault cases that set fail, and fault cases run
   * - listed_misses
     - listed misses that March C- did not detect, as the case list expects
   * - cycles
     - the edge after which done first reads high in the fault-free run
   * - synthesis_latches, synthesis_undefined_bits
     - latches and X or Z constant bits in the Yosys netlist

The rows march_bench and reset_test hold failures and unknown_outputs to 0, and the project's
rows march_latches and march_undefined_bits hold the synthesis figures to 0.

Self-checking bench
~~~~~~~~~~~~~~~~~~~

bench/march_tb.sv connects the controller to the model through bench/march_fault.sv, which sits
between the model's Q and the controller's q. The bench builds its own list of the 160 expected
operations from the element table and checks the controller's outputs after every edge against
it. It also checks that done rises after edge 160 and stays high, and judges fail and
fail_address against the case.

The fault injector keeps two records of the array, one written as the model is and one with the
fault applied, and updates both on every falling edge on which WE is high. On a read it flips the
bits in which the two records differ, with the model's own access and hold times, so the controller
sees the faulty cell's value and the model itself stays unchanged. A coupling fault acts after the
write that moves its aggressor, and a transition fault leaves the cell at its old value. The cases
are listed in tests/cases/march_faults.txt, one a line, with the cell as WORD.BIT and the expected
failing word. That word is always the victim's, because no other word is ever read wrong.

Reset test
~~~~~~~~~~

bench/march_reset_tb.sv starts with every controller register unknown and rst_n low, and drives
q with a fixed-seed random mix of 0, 1, X and Z every 7 ns while reset is held. It releases reset
after 4 edges, applies it again for 2 edges in the middle of element 3 with q toggling again, and
then lets the test run to its end. After every rising edge, from the first, it counts the output
bits that are X or Z. It also checks that re, we, done and fail are low after every edge in reset,
and that the restarted test ends at edge 160 without fail. The same bench runs once on the source
and once on the Yosys netlist.

Results
-------

The figures below come from ``signoff sim signoff/lisrf.toml march --out build/sim/march`` on
commit bb8dd54, with Icarus Verilog 13.0 and Yosys 0.69, around the SystemVerilog model at its
typical defaults. No transistor netlist takes part.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Fault class
     - Injected
     - Detected
     - Note
   * - stuck-at 0 and 1
     - 4
     - 4
     - words 0, 3, 12 and 15
   * - transition up and down
     - 4
     - 4
     - words 0, 6, 9 and 15
   * - inversion coupling between words, up and down, aggressor below and above
     - 4
     - 4
     -
   * - idempotent coupling between words, all four kinds, aggressor below and above
     - 8
     - 8
     -
   * - coupling between two bits of one word
     - 6
     - 4
     - 2 listed misses
   * - total
     - 26
     - 24
     - failing address correct in all 24

The fault-free run ended with done after edge 160 and fail low, on the source and on the Yosys
netlist alike. The reset test counted 0 unknown output bits in 245 sampled edges on each, with 0
restart errors. Yosys synthesised the controller to 123 generic cells with 0 latches and 0
undefined constant bits.

Listed misses
~~~~~~~~~~~~~

Two cases are listed misses: the idempotent coupling faults <up;1> and <down;0> between two bits
of one word. With solid data backgrounds both bits are always written with the same value, so a
write that moves the aggressor forces the victim to the value that the same write stores in it,
and no read can tell. March tests for word-oriented memories add data backgrounds for such
intra-word faults (I. B. S. Tlili and A. J. van de Goor, "A systematic method for modifying march
tests for bit-oriented memories into tests for word-oriented memories", IEEE Transactions on
Computers, vol. 52, October 2003, the part on intra-word faults). The other four intra-word cases
move the victim away from the written value and are detected.

Planted fault
-------------

tests/faults/march_slip.patch drops element 4 from the descending elements, so it runs with
ascending addresses. Its [[fault]] entry expects spec:march_bench to fail. Applied to a scratch
checkout of commit bb8dd54, the same bench gave failures = 66: 32 wrong operations in each of the
two fault-free runs, and two coupling faults that the slipped sequence no longer detects
(idempotent <up;0> with the aggressor below the victim and <up;1> with it above).
