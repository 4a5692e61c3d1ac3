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
   to a start from zero, so eta_f read 0.0003. Every well now has an `.ic`, and the bench prints no
   figures when the start state is lost.

Wells pulled below their node
   The falling PMOS gate dragged the well 0.8 V down through its gate-to-bulk capacitance. A capacitor
   from well to node made it worse whenever the node moved with the switch open. The fix is a 2 um
   PMOS, a 30 fF well capacitor to VSS and 4 um well selectors.

Settling read too high
   The first sample fell after the next phase's switches had started to close. The error is now
   sampled 2 ns before the next input edge.

Missing node read as settled
   The settling error copies each node's samples into vectors that start at 1, and a failed read in
   ngspice keeps the old value. A node missing from the run, or a sample past the end of a run that
   stopped early, therefore read 1 in both runs and added a zero error. The measurement
   (benches/phase_settle.inc) now checks that every vector it reads exists and that each run reached
   its end, and prints no figures otherwise.

Bootstrap cascode past 3.3 V as the switch opened
   The boosted gate's cascode XM8 reached 3.8 V at VHV = 3.15 V because Y dropped ahead of G. Y is now
   held at VHV while the switch is closed (XM12) and released slowly through a weak XM9.

Bootstrap bottom plate below ground as the switch closed
   The bottom plate floated while G drew its charge from the capacitor and fell to -0.48 V, putting
   3.78 V on XM5 and XM6. XM2L, driven by a delayed copy of ONB (LATE), holds it at VSS until G is up.

Small bootstrap nodes kicked below ground
   A long XM11 in triode coupled the driver's fast ON edge into LATE. XM11 is short now, and LATE
   carries a sized 19 fF delay capacitor.

Node A drained through the bootstrap
   XM3 and XM2L overlapped and took 0.005 off the flip efficiency. A faster fall and slower rise of
   LATE and a weak XM7 bring the loss to about 0.003.

Released level-shifter node below ground
   On the side being released, the cross-coupled node of mf_lsdrv was kicked below VSS by the falling
   opposite node through the PMOS gate capacitance, and the pull-down's channel charge added to it on
   the kit buffer's fast edges: 0.54 V below VSS, or 3.74 V across XMP1 at VHV = 3.2 V. Cross-coupled
   NMOS keepers and long-channel inverters each cured part of it at a cost in charge. The pull-downs
   are now minimum LV devices under HV cascodes whose gates sit at VDDD, so the charge lands on the
   cascode node, and the pull-ups are minimum size.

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

Latch jumped at the comparator's turn-on
   Once the 60 to 95 fF of gate loads and the slow arming inverter were removed, the block bench set a
   latch at a comparator's turn-on with no set input, at every step from 4 ns down to 25 ps. A latch
   node swings a few fC, below ngspice's charge tolerance of 10 fC, and trtol 7 loosened the check
   further, so steps in which the latch jumped were accepted. The latch benches now run with trtol 1
   and a charge tolerance of 0.1 fC, and the arming blank is a real 40 ns delay (a weak NMOS
   discharging 100 fF of MIM).

Forcing a terminal lifted the other
   Forcing VA up pushed VB to 0.9 V through Cp for about 100 ns, which flipped the idle timer's choice
   of the higher terminal and cut the forced conduction short. The choice is now latched when the
   timer fires.

Idle timer fired early
   With 1 pF the timer fired after 9.7 us. 2 pF gives 20 us at typ.

Co-simulation reversed in time
   With a charge tolerance of 1 fC the FLIP_EN bench stopped with "time reversal" from the Icarus
   interface, because a rejected step left Icarus 6 ps ahead of the analog time. 0.1 fC runs through.

Up-shift released node below ground
   The cross-coupled up-shifts of RUNL, FA and FB pulled down through HV NMOS driven from the 1.2 V
   logic against 0.3/4 um keepers. At each edge the input's gate charge and the falling node kicked the
   released node to -0.6 V, and XMFA3 saw 3.75 V at VRECT = 3.1 V (ss, 0 C, 1.32 V). The pull-downs are
   now minimum LV NMOS under HV cascodes at VDDA with minimum PMOS, as in mf_lsdrv. The dip is below
   55 mV and the shifters switch within 2 ns.

Pass-gate pull-down kicked by RUN
   Once RUN switched faster, the pull-downs gated by RUN kicked the floating GSA and GSB to -0.21 V at
   each latch set, 3.41 V across XMGB3 at VHV = 3.2 V. RUNL now enables them through an LV NMOS under a
   cascode at VDDA.

Forcing timer node past the rails
   The 0.15/120 um PMOS of the forcing timer dumped its channel charge on its 50 fF node, which went to
   -0.59 V at the start and 1.80 V at the clear, 1.80 V across LV devices at VDDA = 1.32 V. With 50 um on
   200 fF the node stays within -0.11 and 1.36 V.

Over-voltage trip moved with the corner
   Three diode drops and an inverter threshold trip between 2.72 V (fast_hot) and 3.24 V (ss, 0 C,
   1.32 V) and lose the hysteresis at ss, 0 C. A ratio detector was built, comparing a 75 MOhm rhigh
   divider of VRECT against an HBT Brokaw cell. Its DC sweep tripped within 2.99 to 3.00 V at every
   corner and crossing with 100 to 111 mV of hysteresis, but it could not run in the whole circuit
   (see the last note of this group), so the diode stack is back and the case is open. The notes
   that follow up to that one belong to the ratio detector.

Divider tap lagged VRECT
   The rhigh resistors' own capacitance to substrate made the tap lag VRECT by 17 to 30 us. MIM
   capacitors in the inverse ratio make the divider flat.

Detector slow near balance
   On 2.5 mV/us ramps the trip came 30 mV late and the release 60 mV late, because the 16 nA cell has
   little gain near balance. The sweep ramps four times slower, and the static hysteresis was cut to
   70 mV.

False over-voltage while VRECT ramps up
   With the cascode gate at 0.55 VRECT, Q2 saturated at low VRECT and flagged an over-voltage from 1.69
   to 1.89 V at slow_cold. The gate now sits at 0.70 VRECT, which narrows the window to 1.62 to 1.77 V
   on a ramp from 0 V. It only shows on a start from 0 V and is still open.

HBT thermal node in the whole circuit
   The first whole-circuit run with the ratio detector stopped after "The temperature limiting
   function received NaN" from the npn13G2 self-heating network. With self-heating off in both cells
   (16 nA a side), runs at typ and slow_cold stopped instead with Newton trouble in Q1, at 10.4 us,
   23.9 us and 1.44 us. A gmin of 10 pS let one run past its stop but made the operating point fail at
   typ. With no time left to find the cause in the cell, the detector went back to the diode stack,
   whose whole-circuit runs had gone through at every corner.

Ratio detector near saturation
   The ratio detector was rebuilt on a 130 MOhm divider with the cell at 8 nA a side. Its Newton
   trouble in Q1 came from a collector only 24 mV above its base at ss, 0 C, where the cascode needed
   0.8 V of VGS. With the cascode gates at 0.75 VRECT the whole circuit runs through. Started from 0 V
   at 1 V/us, Q1 alone charged the capacitance of the emitter strip and flagged an over-voltage from
   1.67 V, and after a fast fall both HBTs were cut off for up to 21 us. A MIM from TAP to E1 balances
   the strips, and the output current is now taken from Q2's mirror. In its own sweep it trips at
   3.014 to 3.023 V with 87 to 113 mV of hysteresis at every corner and crossing and draws at most
   77 nA from VRECT.

Ratio detector too slow to hold
   In the load-open run (slow_cold, VDDA at 1.32 V) VRECT passed the ratio detector's trip near 8.5 us
   and peaked at 3.061 V, but the cell had well under 1 nA to slew its output at 40 mV of overdrive,
   and OV never rose before VRECT fell back. After a fall within 40 us it took 30 us to trip at
   slow_cold. At the 20 mV/us that VRECT gains with the load open, that is too slow to hold VRECT
   under 3.3 V, so the product keeps the diode stack and the ratio detector stays open.

Reference and sequencer
-----------------------

Reference held at zero current
   The first start-up kicked the core only through 96 fF from the VDDA ramp, so a 1 ms ramp or VDDA
   already up left it at zero current (0.08 nA at slow_cold). A stack of long HV PMOS now holds the
   start node up while the core carries no current, and the core's own mirror pulls it down once it
   runs, leaving a few nA in the branch.

Start time on a dip at the band edge
   After the start, IBIAS1 dips to 123 nA at slow_cold, within 1 % of the band's lower edge, so the
   measured start moves from 1.5 to 3.1 us when the step is halved. Both lie far inside 20 us.

Runt edge seen by some flops only
   The first-cut sequencer let the request drive the clock gate and the start logic directly. Swept
   across the clock gate's capture window at transistor level it ended phase 1 one unit early at 6 of
   15 points at fast_hot and 8 of 15 at slow_cold, because the unit counter took the runt edge. The
   first gated edge now loads only the start flop of the requesting side.

Capture bracket missed at slow_cold
   The latch model's clock-to-output delay moved the capture edge out of a bracket of +-300 ps. The
   sweep now spans -800 to +300 ps.

Flop stopped the first-cut sweep
   At slow_cold a flop resolving from the runt stopped the run with a time step too small. The sweep
   uses Gear integration, which damps it and also runs faster.

Compiled sequencer not found
   `$ROOT` is not substituted inside a cell file, and ngspice lowers the case of the `sim_args` path,
   so Icarus found no file and XSPICE reported zero ports. The model line now lives in a deck include
   (flow/mf_seq_cosim.spice), which the sign-off run links into its run folder.

Transient run twice
   `.meas` cards outside `.control` together with `run` made ngspice run the transient twice, and the
   second co-simulation start found no ports. Every measure now sits in the control block.

Power averaged over part of a run
   A `meas avg` whose window runs past the data stops at the last time point without an error, so a
   transient that stopped early would have printed a power averaged over part of the period. The
   known-answer test with a short run showed it. The measurement (benches/seq_power.inc) now checks
   that the run reached the end of its idle window and prints nothing otherwise.

Sequencer power over a whole period
   seq_power first simulated a whole 110 kHz period and took 1,607 s of CPU time at typ, about 171 s a
   microsecond, because the co-simulated RTL holds trtol at 1 and the pulse clock's corners are
   breakpoints. With `xtrtol=7` the run stopped at 0.95 us after 1,212 Newton iterations on one time
   point, so the bench keeps trtol at 1. Because the clock is gated between flips, a period draws the
   idle power plus the energy of its two flips. The bench now places B 1.51 us after A, at the clock
   phase it has half a period after A, and takes the idle power over 1 us after the B flip, so the run
   stops at 4.2 us. It gives 5.1168 uW against 5.1171 uW from the whole period, in 808 s (signoff
   sim at typ, the kit's transistor-level cells).

Reference drifted with temperature
   The PTAT current over an rhigh resistor rose 57 % from 0 to 70 C. rppd, whose tempco is positive,
   brings this to about 30 %.

Output mirrors ran high
   The output currents ran about 24 % above their ratio because the diode sits at 0.2 V and the outputs
   at 0.55 V. The resistor length is set for 200 nA at IBIAS1 at typical.

Cascodes below their rated length
   The output cascodes were first drawn at 0.45 um, and the rated-length test flagged them because their
   drains see VHV. They are 0.6 um.

Timing session stopped in the fanout count
   The sequencer's timing script stopped with signal 11 in OpenROAD's fanout-violation count after
   the routed design was loaded. The same count runs once report_check_types has run in the session,
   so the script calls it first, with a comment saying why. The kit's Liberty (0.1.4) is newer than
   the platform's copy in the flow and names its footprints differently, so the flow takes the kit's
   files for synthesis too.

Comparator layout
-----------------

Schematic-only trim fault no longer seen
   Once mf_cmp had a layout, the sign-off simulated the extracted cell, which still held eight MSB
   units, so the planted trim fault left trim_span at 16.9 mV or more. The slip is now made in the
   schematic and in the layout script together, with a build step that redraws the cell, so LVS
   matches and trim_span falls to about 2 mV.

Long routes on the regenerative nodes
   With every trunk in the middle of the cell, X carried 69 fF of wiring and Y 44 fF. Each side's
   trunks now run over its own devices, which brings X to 28 fF and Y to 20 fF.

X beside Y, and X beside the trim lines
   Sorted trunk order put X, Y and OUT side by side (5.4 fF from X to Y). Beside T1 and T2 the swing
   of X reached G through the closed bit switches and cut trim_span by 0.8 mV at slow_cold. Moving
   trunks now sit between trim lines only.

Gain-stage stubs side by side
   The gate and drain stubs of XM5, XMF, XMON and XMOP ran 0.25 um apart. Their contact columns now
   sit 1 um from the gate, which brings Y to 13.4 fF and the extracted delay from 274 to 243 ns.
   The schematic's delay is 113 ns, because XM6 lifts Y with 160 nA and each fF on Y costs about
   7.5 ns.

Flips a third of a microsecond late
   With the drawn cell, the whole circuit at typ set latch A 335 ns after the current's zero crossing
   and 168 ns after VA fell below VRECT, and the effective flip efficiency of the probe flip was 0.567.
   The turn-off edge is the slow one: Y rises on the pull-up alone, and in the delay bench (input
   falling at 50 mV/us) the drawn comparator took 197 ns against 43 ns on the schematic. Doubling
   XM6 gave 100 ns. XM6 is now 3 um (about 480 nA while its terminal conducts, 0.25 uW more on
   average), which gives 47 ns at typ, 88 ns at slow_cold and 8 ns at fast_hot, and moves the
   untrimmed trip from 2.3 to 5.9 mV above VHV at 5 mV/us. The turn-on delay is unchanged.

Operating point lost with the edge held
   With the 3 um pull-up, flip_trim's 110 kHz A edge at slow_cold lost its operating point: gmin and
   source stepping failed, and the transient operating point ended with every node at NaN. The edge
   starts with the conducting terminal held 50 mV above VRECT by .ic. Given only as a guess
   (.nodeset), the terminal settled below the comparator's turn-on, the latch armed after the
   crossing, and at typ the 80 kHz edges and 9 of 20 samples started no flip, so the terminal is held
   again. From 20, 40, 80 or 100 mV above VRECT the same operating point converges, so the failure is
   one start's convergence and not the circuit. It is open.

Model
-----

Drawn capacitors judged at the corner's MIM density
   The model bench first read the flying capacitors at the corner, where the MIM density moves them
   together. At fast_hot they came out 10 % low (x = 16.2), the rebuilt-voltage equation itself gives
   0.704 there, and model_eta_ideal failed on a correct drawing. The row is about the drawing, so the
   bench now sizes the netlist's capacitors a second time with the kit's typical MIM section for
   eta_ideal and x_ratio, and uses the corner's values for everything else (eta_ideal_corner is
   printed beside it). A capacitor drawn at half size still leaves the row at every corner (0.6975).

Switch decks slow at slow_cold
   The decks that probe each switch's on-resistance at its node voltage took 87 s of CPU at slow_cold
   against about 50 s elsewhere, because their operating point climbed through gmin stepping with the
   flying-capacitor plates floating. They now carry rshunt = 1e12, as the whole-circuit decks do, and
   the bench takes 63 s there.

Model above the transistors
   At typ the model gives 39.8 uW at 110 kHz against 36.9 uW from the whole circuit (7.8 %, inside the
   10 % of the goal) and 28.6 against 25.7 uW at 80 kHz (11 %), in the CI run of revision 932f95b.
   Its effective flip efficiency is 0.620 against 0.612 and its VHV current 2.37 against 2.61 uA
   (probe flip), and it leaves out the switches' junction capacitance. Charge balance with the probe's
   own figures still starts VRECT 1.6 % above where the three cycles settle. It is not mended, so
   the whole-circuit runs take their start from the model's charge balance with the probe's measured
   efficiency, and not from the model's own efficiency, which would start them higher.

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
   nodes were given 5 fF of estimated routing each, which let one failing case run through but did not
   cure the others. The cause and the fix are in the next two notes, and the drawn cell now carries its
   extracted capacitance instead.

Every step at the maximum step
   With trtol at 7 and ngspice's charge tolerance of 10 fC, which is more than the whole charge of a
   logic node, the truncation-error control hardly ever shortened a step, and nearly every step of a
   whole-circuit run was the 5 ns maximum. A step could then carry comparator A's whole turn-on
   together with its pass gate and latch (Y fell 1.4 V and the pass gate 2 V within one step), and
   from that point Newton failed at every shorter step. Which run stopped changed with any small
   change (KLU against the sparse solver, the clock's phase), so it looked random. With the first-cut
   cells, 2 ns and Gear integration ran every case through. With the new latches and timer, whose
   nodes hold a few fF and no added load, runs at 2 ns still stopped where two latches jumped to
   their middle inside one step at a comparator edge (both forcing latches at 0.186 us at slow_cold).
   A charge tolerance of 0.1 fC lets the step control see those nodes, and it ran that case through
   at 1.5 times the Newton iterations of Gear at 2 ns. The benches use it with a 2 ns maximum step,
   and make step-check reruns them at 1 ns.

Latch set by charge sharing at a turn-on
   Once the gate loads on the latch nodes were gone, the whole circuit at typ set latch B at
   comparator B's turn-on, 43 ns after it, exactly when the latch armed. In the set gate's PMOS stack
   the node below the comparator input had kept VDDA from the last conduction, and when the arming
   input turned the middle device on, it shared that charge onto SETB, which flipped the small latch.
   It showed at 2 ns and at 1 ns. The arming input now drives the PMOS next to VDDA, so the charged
   node stays behind the comparator's device, and the same run flips cleanly.

Spurious flips with the drawn comparator
   With the extracted comparator pair the whole circuit at typ flipped two and a half times a cycle:
   about 1 us after each flip, as the rebuilt terminal reached VRECT and its comparator turned on, the
   latch of that side set and a second flip started in mid-conduction. The drawn comparator takes
   about 250 ns where the schematic took 113 ns, so the terminal overshoots VRECT further before the
   pass device turns on, and the 40 ns arming blank ended inside that turn-on transient. The blank
   capacitor is now 800 fF, for about 285 ns at typ.

Probe too short for the drawn comparator
   With the extracted cell the comparator takes 243 ns instead of 113 ns, and at 80 kHz, slow_cold the
   probe ended before the capacitor voltages could be read 50 ns after DONE. The probe now runs 0.6 us
   past the flip.

The operating point of one corner
   The runs started every corner and frequency from one charge-balance point tuned to 110 kHz at typ,
   so VRECT still moved 1.2 to 1.6 % a cycle after six cycles, and the typ run read 40.6 uW on its way
   down to 37.4 uW. Each run now flips once from the charge-balance guess, measures that corner's
   effective flip efficiency, VHV current and capacitor voltages on that flip, and starts the measured
   run from the operating point they give. VRECT then moves 0.3 to 0.5 % a cycle from the first cycle
   on, and three cycles are enough.

Co-simulation lost on a restarted transient
   The first form of that probe ran both transients in one deck with alterparam and reset. The second
   start of the compiled sequencer found no ports ("This VVP simulation has already run and can not be
   reused"), so the probe and the measured run are two ngspice runs of one command bench
   (benches/fcr_run.py).

Clock edges set the cost of a run
   A whole-circuit time point takes about 6 Newton iterations against 3.3 without the clock, because
   the sequencer's kit input buffer switches from rail to rail within one step at every clock edge.
   A 4 us run took 36.5 s with the clock and 19.6 s without it. The clock is the bench's, so it
   stays, but the co-simulation wrapper no longer buffers it: the pin carries the 4.9 fF of the clock
   gate that it drives and feeds the bridge directly. The first 0.6 us of the 80 kHz probe at typ
   then took 331 accepted steps and 20.8 s instead of 666 and 56.8 s. seq_power still simulates the
   clock path at transistor level.

Latch set by the trapezoidal rule as it armed
   At typ the probe flip started 545 ns before the current's zero crossing. Latch A set at 455 ns,
   exactly as it armed, with SETA at 0 V throughout: QA went from 0 to 0.85 V inside one 0.53 ns
   step. With the maximum step at 0.5 ns, or with Gear integration at 2 or 5 ns, the latch stayed
   clear. The trapezoidal rule does not damp a regenerative pair, so the whole-circuit decks now use
   Gear integration. Gear with ngspice's 10 fC charge tolerance still stopped with a time step too
   small at 2 ns, where comparator A's slow turn-off edge passed through the set, quiet and stop
   gates (whose PSP gate-resistance nodes hold a fraction of a fF), while 2.5 and 5 ns ran through.
   Gear with 1 fC ran through at 2 and 5 ns, and at every setting tried (Gear at 0.1 and 1 fC and
   2 and 5 ns, trapezoidal at 0.1 fC and 1 ns) the probe gave the same effective efficiency to 0.0001.
   The decks use Gear.

Latch set as it armed, with Gear
   At 80 kHz, typ, the probe flip still started as latch A armed (ARMA and QA both rose inside one
   0.4 ns step, SETA at 0 V), with Gear at 1 fC and 5 ns, and at 2.5 ns too. A node of a few fF can
   jump inside one step while its estimated charge error stays under the tolerance. The latch and
   logic nets of mf_rect had no wire load at all, though every schematic must carry its estimated
   wire loads. They now carry 2 fF each. With them the 5 ns run still stopped with a time step too
   small at the arming, and with every node saved it ran on with ARMA set 5 ns before SETARMA rose.
   A 1 ns maximum step, trtol 1, a 0.1 fC charge tolerance or reltol 1e-4 each kept the latch clear,
   and the 1 ns step cost least (29 s for the first 0.6 us against 39 to 51 s). Over the whole probe
   2 ns cost least (143 s at 110 kHz against 171 s at 1 ns and 168 s at 5 ns, where 937 of 3368
   steps were rejected), and 1, 2 and 5 ns gave the same effective efficiency to 0.0003. The decks
   use a 2 ns maximum step, and make step-check reruns them at 1 ns.

Both latches jumped at 80 kHz, fast_hot
   With Gear, 1 fC and 5 ns, the 80 kHz run at fast_hot started a B flip 2.7 us after an A flip:
   ARMB and QB both rose inside one 0.7 ns step while SETARMB and SETB stayed at 0 V, and VRECT fell
   from 1.81 to 1.65 V, so the run missed the 1 % rule (8.8 %). The jump of a few fC on a latch node
   stayed inside the step's error tolerance, which is trtol (7) times the charge tolerance. The decks
   now use a 0.1 fC charge tolerance with the 2 ns step.

Slow ramps set the cost of the comparator benches
   cmp_trim timed each trip point on a 128 us ramp at 1 mV/us and cost about 7.6 min of CPU a
   corner, three times in CI with cmp_trim_cell and the planted trim fault. cmp_offset ran 26 us a
   sample, 75 s each for 30 samples. Each trip is now bracketed first and timed on a short window at
   the old slope: cmp_offset by a DC sweep in 0.5 mV steps, cmp_trim by a 20 mV/us ramp, because the
   DC operating point failed at slow_cold. Two things had to be right for the window to give the old
   figure. The comparator's nA nodes remember a fast approach for about a microsecond, so a window
   entered straight from a 50 mV/us fall read up to 0.28 mV low, and each window now starts with a
   1 us wait. The transient trip lies up to 1.3 mV above the DC fold, where the pass device loads VA,
   so one sample tripped before a window that began 2.5 mV above the fold, and the window now begins
   6 mV above it and a trip before the ramp gives no figure. On the 17 samples that were compared the
   offset moved by at most 0.005 mV (sigma 2.245 mV of 30), and the trim span at typ by 0.01 mV
   (signoff sim runs with the extracted comparator, and the CI of commit 2c6f1f4).

Whole-circuit CPU time
   Device evaluation is 85 % of a whole-circuit run, 7.9 ms a Newton iteration for its 702 PSP
   devices. The 110 kHz probe at typ takes 3,476 accepted steps for 2.65 us: about 530 a microsecond
   between flips, where the 2 ns maximum step holds, and about 2,300 a microsecond in a flip, where
   each control-line edge costs about 140 steps. A run of a probe and four cycles then costs 20 to
   24 min of CPU against the 8 min target (runs of commit e036bda, extracted comparator, other
   blocks schematic). Three changes were tried on that probe, and none held as tried.
   A digital 40 MHz clock fed straight into the RTL (an XSPICE oscillator, no analog node) saved 9 %
   of the Newton iterations at 2 ns and 19 % at 5 ns, but Icarus reported time reversals: XSPICE
   hands clock events to d_cosim before the analog step that holds them is solved, and after a
   rejected step a request reaches the sequencer late. A charge tolerance of 1 or 10 fC saved 25 and
   45 % with that clock, but with the bench's sine clock at 10 fC and 2 ns the probe stopped at 1.15 us
   with Newton stuck on one time point. A 5 ns maximum step with the sine clock cost 8 % more, with
   1,304 rejected steps against 1,003, because the sine needs about 2 ns steps (without any clock the
   first microsecond took 390 steps at 5 ns against 678 at 2 ns).

Looser step control on the probe
   In the clean-clone CI of revision 932f95b the whole CI took 285 min of CPU and 48 min of wall
   time, and the six pout runs 16 to 20 min each (cpu_s 953 to 1,225 s, against 822 to 1,011 s in
   the CI of commit 1fe8495 on a machine that was less loaded). The 110 kHz probe at typ (2.65 us)
   was run with ngspice's accounting: 2,707 accepted and 837 rejected time points, 12,472 Newton
   iterations and 122 s, of which 102 s is device evaluation. Four settings were tried on that probe
   alone. Ten more iterations a step (itl4 = 40) changed nothing, so the rejected points are
   truncation-error rejections and not Newton failures. A charge tolerance of 0.3 fC in place of
   0.1 fC saved 11 % of the iterations and 8 % of the time with the same start values to four
   digits, too little to give up the margin that the latches need. A truncation-error factor of 12
   in place of 7 and a relative tolerance of 2e-3 in place of 1e-3 both stopped with a time step too
   small at 0.46 us, as latch A armed. None is kept.
   seq_power was run at typ without the RTL copy that sits beside the synthesized gates, because its
   co-simulation makes XSPICE cut the truncation-error factor to 1 for the whole deck. The run took
   about half the time, but the sequencer's power moved from 4.84 to 5.16 uW, so the figure depends
   on the step control there and the deck is kept as it is.

Where CI's CPU time goes
   The clean-clone CI of revision 672acd4 took 47.6 min of wall time and 270 min of CPU. By bench,
   from the runs' own cpu_s where they print it and from their run folders' file times otherwise:
   the six pout runs 105 min (936 to 1,176 s each), flip_trim 63 min (23 runs of about 170 s, two
   thirds of it in its six edge runs), cmp_offset 25 min (30 samples), seq_power 17 min, array_phase
   15 min, fcr_restart and fcr_open 16 min, cmp_trim with its fault 12 min, the model with its fault
   5 min, and about 15 min for the build, the tests and the other block benches. On a machine with
   two cores that is more than two hours.

The clock pin's capacitance held the step
   The 5 fF on the sequencer's clock pin, the clock gate's input from the kit liberty, was the one
   place where the 40 MHz sine put a charge error, and it held every step between flips near 2 ns.
   The co-simulated RTL does not need it, so the pin now feeds the bridge alone and the decks use a
   5 ns maximum step. At typ (signoff sim, extracted comparator) fcr_110k then gave 36.941 uW
   against 36.943 uW and cost 1,010 s of CPU
   against 1,404 s, and fcr_80k gave 25.679 uW against 25.692 uW in 856 s against 1,241 s, with two
   flips a cycle. The bridge now sees a clock edge up to one 5 ns step late instead of 2 ns. The
   80 kHz run at slow_cold, which had stopped at 35.25 us with a time step too small as latch A
   armed, then ran through in the CI of commit 1fe8495 (25.75 uW, VRECT moving 0.21 % a cycle, two
   flips a cycle).
   seq_power fell from 5.12 to 4.84 uW with it, because the RTL copy beside the synthesized gates had
   hung its 5 fF on the metered clock buffer (0.28 uW at 40 MHz).

No restart from a discharged Cp at slow_cold
   idle_restart's rows run at typ, and a run of its first start (Cp discharged, VRECT held at 2.4 V)
   at slow_cold (signoff sim of commit e036bda and of the 10 ns deck, extracted comparator) gave no
   request within 60 us. The timer fired at 30.3 us while VA was rising at 1.8 V,
   and the forced conduction lasted 1.5 us, through the peak of the swing, so afterwards VA peaked at
   2.41 V against VRECT at 2.40 V, too little to turn comparator A on. The same start at typ forces for
   0.99 us, ends before the peak and restarts. The timer counts again and would fire about 30 us
   later, 0.42 of a swing period further on, but the bench ends at 60 us. It is not mended yet.
