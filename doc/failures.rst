Design failures
===============

Each failure met while designing, with its cause and the fix. They are grouped by block, in the order
they were met.

Flipping array and drivers
--------------------------

Ideal-switch bench diverged
   Ideal switches with an off resistance of 1e12 ohm left capacitors floating in the gaps, and node
   voltages ran to 1e12 V. The bench now uses 1e9 ohm, 20 fF junction loads, and cross-coupled switches
   that hold the low terminal.

Held terminal read below ground
   With ideal switches the held terminal dips by the switches' IR drop while charge moves, and the
   excursion check read -0.65 V. Nodes are now judged at the settled end of each on-time.

Empty array at the start
   With `uic` the level shifter outputs glitched at t = 0, closed every switch and shorted the
   capacitors. The phase bench solves an operating point with `.ic` instead.

Silent fall-back to a transient start
   After the well capacitors were added the operating point failed at slow_cold and ngspice fell back
   to a start from zero, so eta_f read 0.0003. Every well now has an `.ic`, and the bench forces its
   error figure to 100 % when the start state is lost.

Wells pulled below their node
   The falling PMOS gate dragged the well 0.8 V down through its gate-to-bulk capacitance. A capacitor
   from well to node made it worse whenever the node moved with the switch open. The fix is a 2 um
   PMOS, a 30 fF well capacitor to VSS and 4 um well selectors.

Settling read too high
   The first sample fell after the next phase's switches had started to close. The error is now
   sampled 2 ns before the next input edge.

Comparators and rectifier
-------------------------

Input well pumped the reference node
   The input device's well on VIN coupled the whole terminal swing into the reference node, which rose
   0.26 V, so turn-on came 0.6 V late and the output glitched and set the latch. The well now sits on
   VHV, which has no body effect at the trip point.

Capacitor on the reference node
   A MIM capacitor added to steady the reference node made it slower to recover, because only 50 nA
   restores it. It was removed.

Latch set on the turn-on edge
   The arming signal raced the set gate. The latch is now armed from the twice-inverted comparator
   output.

Latch flipped at large time steps
   The solver jumped to the other latch state when the step grew past about 10 ns. The benches limit
   the maximum step.

Gain-stage pull-up too strong
   A 0.5 um device mirrored from a 2 um diode drew 560 nA instead of about 200 nA. Its width was cut to
   1 um, for about 160 nA.

Trim span short on one side
   Once the input well moved to VHV the down side of the trim reached only 13 mV. The DAC unit current
   was raised from 1.4 to 2.5 nA.

Over-voltage hysteresis too wide
   A Schmitt trigger gave 0.44 V of hysteresis and tripped at 3.16 V. A long-channel inverter with a
   switched mirror feeding the sense node gives about 0.1 V.

Latch set on the turn-on edge in the whole circuit
   In the first whole-circuit run the flip latch set while comparator A was turning on, 2.5 us before
   the current's zero crossing, and the array flipped in mid-conduction. Within one simulator step of
   about 1 ns the arm and request latches jumped to the set state, because their nodes held only a few
   fF and the step control never saw them. Arming now goes through a slow inverter (the latch arms about
   9 ns after the comparator output rises), and each arm and request latch node carries a MOS-gate load of
   60 to 95 fF.

Pass-device well floating at turn-on
   The same run stopped with a time step too small just as pass device B turned on for the first time,
   with its n-well floating at 2.44 V, because both well selectors are off within a threshold of VRECT.
   The last sample had VB 61 mV above VRECT and OUTB still low, which first read as a comparator that
   never trips. Two devices now tie each well to VRECT while its pass device is on.

Ideal sink drove a pin to -50 V
   An early testbench fed the over-voltage detector from an ideal 50 nA source, which drove the pin to
   about -50 V once the detector stopped conducting. The benches now take IBIAS from mf_bias itself.

Reference and sequencer
-----------------------

Compiled sequencer not found
   `$ROOT` is not substituted inside a cell file, and ngspice lowers the case of the `sim_args` path,
   so Icarus found no file and XSPICE reported zero ports. The model line now lives in a deck include
   (flow/mf_seq_cosim.spice), which the sign-off run links into its run folder.

Transient run twice
   `.meas` cards outside `.control` together with `run` made ngspice run the transient twice, and the
   second co-simulation start found no ports. Every measure now sits in the control block.

Reference drifted with temperature
   The PTAT current over an rhigh resistor rose 57 % from 0 to 70 C. rppd, whose tempco is positive,
   brings this to about 30 %.

Output mirrors ran high
   The output currents ran about 24 % above their ratio because the diode sits at 0.2 V and the outputs
   at 0.55 V. The resistor length is set for 200 nA at IBIAS1 at typical.

Cascodes below their rated length
   The output cascodes were first drawn at 0.45 um, and the rated-length test flagged them because their
   drains see VHV. They are 0.6 um.

Whole circuit
-------------

Operating point failed
   The whole circuit's operating point failed after gmin and source stepping, while every block alone
   converged. The flying-capacitor plates and the bootstrap nodes float between flips and have no DC
   path. `.options rshunt=1e12` gives each node one (2.5 pA at most).

Forty seconds a microsecond
   A microsecond of the whole circuit took 1,300 time steps and about 40 s of CPU time, eight times the
   plan's estimate. ngspice cuts trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is
   present, and the corners of the pulse clock were breakpoints. The benches set `xtrtol=7` and drive the
   clock as a 40 MHz sine from 50 ohm, which the kit input buffer squares, so a microsecond takes about
   300 steps.

Measurement printed a span with one side missing
   The first trim-span measurement took the up side as the span when the down side's trip point was
   missing, and an unset trip point expanded to nothing and gave -2,400 mV. The span is now the shorter
   side computed in one expression, and nothing is printed unless all three trip points are present.

Simulator stop on the comparator's turn-on edge
   Whole-circuit runs stopped with a time step too small (cause unrecorded) just as a comparator turned
   on, at corners that changed with the simulator settings, and one run at fast_hot flipped once too
   often in five cycles. The comparator's regenerative loop through XM5 and XMF had 1 fF and 0.5 fF on
   its nodes, so it snapped within picoseconds. A lower trtol only moved the stop to other runs. The two
   nodes now carry 5 fF of estimated routing each, and the failing 80 kHz case runs through, but runs at
   other corners still stop and fast_hot still loses VRECT. This is open, and its rows are pending.
