..
   -------------------------------------------------------------------------
   failures.rst : design failures met, with cause and fix
   -------------------------------------------------------------------------

Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

1. Sequencer counted extra chirp edges
--------------------------------------

In the first run of the sequencer through d_cosim behind kit buffers, the
codes stepped every four or five chirp cycles instead of every six with
NSEL = 5. The input bridges had a band between their low and high
thresholds, and a pin passing through it gave the RTL an unknown value.
Both the change to unknown and the change out of it count as rising edges
in Verilog. The bridges now use one threshold with no band.
