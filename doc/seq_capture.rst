Sequencer capture sweep
======================

A flip request is asynchronous to the 40 MHz clock, so it can meet the clock edge at the clock
gate (sg13g2_lgcp_1) and leave a runt first pulse. In the sequencer that edge reaches only the
start flop of the requesting side, and the unit counter, the step register and the outputs follow
from that flop on the next edge. A runt can therefore delay a flip by one unit but never start it
in a wrong state. The kit's Verilog clock gate has no timing window, so we check this on the
synthesized netlist with the kit's transistor-level cells.

The rectifier latch is modelled by a kit flop, set by a 50 ps edge and cleared by done. We bisect
for the request time at which the flip moves to the next clock edge and then step the request
across that time in 1.5 ps steps. Each point starts from reset with an A request at fast speed, reads
ctrl and done 20 ns after every clock edge and compares them with the phase table up to the first
unit of phase 2, where a wrong direction, speed, unit count or step would show. A point fails on any
wrong or mid-level output, or on a start more than two units after the first clock edge that follows
the request. The first cut of the sequencer, which fed the raw request into its unit counter and
step register, is swept as a known failing case.

Run with ``make seq-capture``. Offsets in the last column are from the bisected capture edge.

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Corner
     - Points
     - Failures
     - First failure
   * - mf_seq
     - fast_hot
     - 15
     - 0
     - none
   * - mf_seq
     - slow_cold
     - 15
     - 0
     - none
   * - first_cut
     - fast_hot
     - 15
     - 6
     - -6.0 ps from the edge, unit 3: ctrl 01000000110 done 0, want ctrl 11000000110 done 0
   * - first_cut
     - slow_cold
     - 15
     - 8
     - -10.5 ps from the edge, unit 3: ctrl 01000000110 done 0, want ctrl 11000000110 done 0
