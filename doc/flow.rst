Controller flow
===============

The March C- controller (rtl/march_controller.sv) sits beside the macro and drives its ports
from ordinary flip-flops. It is placed and routed with sky130_fd_sc_hd on the sky130hd platform
of OpenROAD-flow-scripts, the stock flow under ``$FLOW_HOME``. The project holds only the flow's
settings (flow/config.mk), the constraints (flow/march_controller.sdc), a short report hook
(flow/corner_slack.tcl) and the script that runs them (flow/flow.py). Nothing from
``$FLOW_HOME`` is copied into the project.

.. image:: controller_layout.png
   :width: 320

The picture shows poly, li1, met1 to met5 and their vias of the routed controller, from the run
named under Results.

Running the flow
----------------

You need ``$FLOW_HOME`` and ``$PDK_ROOT`` set, with OpenROAD, Yosys and KLayout on the PATH.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make flow``
     - runs the whole flow in build/flow and prints the figures
   * - ``signoff sim signoff/lisrf.toml flow --out build/sim/flow``
     - runs the same script as the command bench ``flow``, and judges the rows flow_violations,
       setup_slack and hold_slack
   * - ``make flow-picture``
     - runs the flow, then redraws doc/controller_layout.png from its final GDS with KLayout's
       Python module

The script builds in the folder given by ``--out``, in ``$SIGNOFF_DIR`` under signoff, and
otherwise in build/flow. It refuses a folder inside the source tree that is not under build/,
and it clears the flow's logs, objects, reports and results folders before each run, so no
report of an earlier run is read. The flow's own output goes to flow.log in that folder, and
the script prints each stage as it starts. You can pass further flow variables after the
options, for example ``python3 flow/flow.py --out build/flow-test CORE_UTILIZATION=40``.

The script exits with a non-zero status when the flow stops, or when any figure cannot be read
from the flow's reports. A missing report, a missing metric, an unparsed line, a slack with no
constrained path behind it, or a final SDC without both derates is an error, never a zero.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - every repair step and report covers both corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - the slowest library of the kit near the lowest supply (1.62 V) and the hottest
       temperature (85 C)
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - the fastest library of the kit, near the highest supply (1.98 V)
   * - derate
     - 0.95 early, 1.05 late
     - set in the SDC, so it holds in every stage and in the final reports
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair aims at 0.1 ns of slack rather than 0
   * - CORE_UTILIZATION
     - 30%
     - leaves room for the hold and port buffers
   * - OR_SEED
     - 7
     - fixed seed of the detailed router, so two runs give the same layout
   * - NUM_CORES
     - 2
     -

The Liberty files are read from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The kit has
no library at exactly 1.62 V or 1.98 V. The slow library is at a lower supply and a higher
temperature than the specification's range allows, so it is pessimistic for setup. The fast
library is at 1.95 V and -40 C, which is the fastest the kit gives.

Constraints
-----------

The macro samples its inputs around the falling edge of CLK, while the controller launches them
on the rising edge. The setup and input hold of the macro are therefore referred to the falling
edge, and the output hold against the rising edge is a second constraint on the same ports
(``-add_delay``). Q is launched by the falling edge and captured on the next rising edge. The
clock at the macro is taken as the ideal edge at the controller's clk port.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Ports
     - Constraint
     - Source
   * - clk
     - period 100 ns (10 MHz)
     - the specification's clock
   * - re, ra[3:0], we, wa[3:0], d[15:0]
     - output delay max 2.0 ns to the falling edge
     - macro input setup of 2 ns before CLK falls (doc/periphery.md, Timing)
   * - re, ra[3:0], we, wa[3:0], d[15:0]
     - output delay min -3.0 ns to the falling edge
     - macro input hold of 3 ns after CLK falls, which the latches meet by closing 1.31 ns
       after the falling edge at slow_cold (clock bench, row latch_close)
   * - re, ra[3:0], we, wa[3:0], d[15:0]
     - output delay min -0.2 ns to the rising edge
     - no input may change within 0.2 ns of the rising edge, because the latches reopen after it
   * - q[15:0]
     - input delay max 4.65 ns from the falling edge
     - worst access time of the transistor benches, fs_cold (access bench, row
       read_access_every_corner); slow_cold gives 4.23 ns
   * - q[15:0]
     - input delay min 0.5 ns from the rising edge
     - Q held for at least 0.5 ns after CLK rises (row q_hold); the transistors give 1.01 ns or
       more
   * - rst_n
     - input delay 10 ns (10% of the period)
     - plain budget for a reset from a flip-flop of the same clock
   * - done, fail, fail_address[3:0]
     - output delay 10 ns (10% of the period)
     - plain budget for the reader of the status
   * - all outputs
     - load 20 fF
     - an estimate for a minimum-size latch input and the wire to it
   * - q[15:0], rst_n
     - driving cell sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_2
     - a small driver like the sense-restore output, and an ordinary buffer
   * - design
     - max fanout 10
     - keeps the fanout check meaningful, since the Liberty files set no fanout limit

Note that the 3 ns input hold is met by construction. The controller changes its outputs only
after a rising edge, 47 ns after the falling edge that closes the latches. The check is kept
so that a later change of launch edge is caught.

Figures
-------

The script prints these figures as ``name = number`` lines. The three rows of the sign-off
judge violations, setup_slack_ns and hold_slack_ns.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - route_drc
     - routing DRC violations left after detailed routing
   * - antenna
     - pins that break the antenna rule after the router's antenna repair
   * - max_slew, max_capacitance, max_fanout
     - slew, capacitance and fanout violations after the final repair, at either corner
   * - violations
     - the sum of the five counts above
   * - setup_slack_CORNER_ns, hold_slack_CORNER_ns
     - worst slack at one corner, with the derate, on the parasitics that OpenRCX extracts from
       the routed layout (one extraction serves both corners)
   * - setup_slack_ns, hold_slack_ns
     - the worse of the two corners
   * - cell_count, cell_area_um2
     - placed standard cells without fill, tap cells included, and their area
   * - core_area_um2, die_area_um2
     - core and die area of the floorplan

Results
-------

The figures below come from ``signoff sim signoff/lisrf.toml flow --out build/sim/flow`` on
commit e6b35fc, on the routed layout with extracted parasitics. The run took about 1.5 minutes
on two cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - setup slack (ns)
     - 42.42
     - 44.54
   * - hold slack (ns)
     - 0.876
     - 0.281

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Figure
     - Value
   * - cells (without fill)
     - 220, of which 17 flip-flops, 98 logic cells, 53 buffers added by the flow's repair,
       4 clock buffers and 48 tap cells
   * - cell area
     - 1591.5 um2
   * - core and die area
     - 3661.0 um2 and 4080.0 um2
   * - route_drc, antenna, max_slew, max_capacitance, max_fanout
     - 0, 0, 0, 0, 0
   * - violations
     - 0

The worst setup path runs from Q, which arrives 4.65 ns after the falling edge, to a
fail_address register at the next rising edge. The worst hold path is the feedback of a
fail_address register through its enable multiplexer, at the fast corner. The output hold against the rising edge has 0.31 ns of slack there, more than the 0.16 ns of
clock-tree latency at that corner, so it would still be met if the macro's clock arrived as
late as the controller's registers' clock.
