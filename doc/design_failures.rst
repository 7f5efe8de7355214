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
