Design review
=============

The plan was reviewed against the specification before any design work. Each finding below names a
case that failed on paper, its severity, the fix that the design carries, and the test or run that
covers it. *Built* means the test exists and runs in CI (its figures are in the sign-off report).
*Pending* means the run is owed by a later part and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The request alone enabled the clock gate, so after DONE cleared the latch no further edge came
       and DONE stayed high. At the next crossing set and reset met.
     - serious
     - The latch is armed while its own pass device conducts and sets on the comparator's turn-off
       edge. DONE is a one-unit pulse, the gate is enabled by a request or busy, and busy falls with
       DONE. Every flop resets asynchronously.
     - CI: seq_sim, the self-checking Icarus testbench with both rectifier latches modelled around
       the sequencer, DONE fed back, about 340 flips from seeded requests at random clock phases and
       within 5 ps of an edge, FLIP_EN, RSTN and SPEED changed mid-flip and before the first gated
       edge, checked unit by unit against a phase table of its own (row seq_bench), and its reset
       test from unknown flops (row seq_reset); fcr_110k and fcr_80k, which count two flips a cycle
       (rows flips_110k and flips_80k).
   * - R2
     - FLIP_EN falling or RSTN pulsing mid-flip left a latch set that held both pass devices off, and
       VRECT decayed below what the VHV circuits need.
     - serious
     - RSTN and FLIP_EN reach mf_rect and stop the latches from setting. SPEED and FLIP_EN are sampled
       only while the sequencer is idle.
     - Record: make pulses (doc/records/pulses.rst: fcr_110k at slow_cold with RSTN and then FLIP_EN
       low for 2 us in mid-flip, against the undisturbed run). The FLIP_EN pulse leaves the output at
       36.5 uW. After the RSTN pulse the circuit flips 1.5 times a cycle and gives 21.6 uW, which is
       pending. Pending too: the long FLIP_EN = 0 case until the cold-start path exists.
   * - R3
     - Code 8 as zero trim gives 8 codes on one side and 7 on the other, so a 2.2 mV LSB reaches only
       15.4 mV on the short side. The systematic flip delay was 190 ns, not below 150 ns.
     - serious
     - The DAC unit is 2.5 nA, so the short side reaches about 20 mV at every corner. The flip-start
       budget carries 190 ns plus the residual and the drift of a 27 C trim.
     - Built: cmp_trim at every corner with both sides printed, and flip_trim on 20 mismatch samples.
       Pending: one 3.5 to 4 sigma sample through flip_trim outside CI, and the crossings.
   * - R4
     - A light or open load drives VRECT above the 3.3 V that the HV devices allow.
     - serious
     - An over-voltage detector in mf_rect stops new flips above 3.0 V and lets them resume about
       0.1 V lower. Every sg13_hv device is drawn at its rated length.
     - Built: the unit test that lists sg13_hv devices below their rated length, and the load-open run
       fcr_open in CI at the highest trip (ss, 0 C, VDDA 1.32 V), from VRECT just under the trip to the
       first flip after release. Pending: the full load-open run at 130 kHz at every corner.
   * - R5
     - At slow_cold and VRECT = 1.8 V a mid-rail switch was below threshold in both its NMOS and its
       floating-well PMOS, so the middle level did not settle.
     - serious
     - Mid-rail switches have a bootstrapped NMOS gate, and a closed switch ties its well to its node.
     - Built: array_phase through the real level shifters at 1.8 V slow speed and 2.2 V fast speed, at
       every corner (row array_settle), and fcr_80k at slow_cold. Pending: the slow, 70 C crossing.
   * - R6
     - flip_trim had no array, so the second terminal never reached VRECT and two of the four lags
       could not be measured.
     - serious
     - Each of the four edges starts a quarter period before its crossing with its own pass device
       conducting. A missing edge fails the run.
     - Built: flip_trim prints four lags and fails on a missing edge. Pending: the planted +4 mV offset
       on comparator B.
   * - R7
     - The overhead figure could not see the sequencer or the comparators' current from the VRECT sense
       node.
     - serious
     - The comparators take VRECT from VHV, which is metered. The level shifters take their low rail
       from VDDA, so it is metered too. The sequencer is metered by seq_power on the synthesized netlist.
     - Built: the last cycle of fcr_110k draws 1 uA more from VHV, which the meter must read as 1 uA
       times VRECT within 5 % at every corner (row meter_known_answer), and seq_power.
   * - R8
     - The overhead split did not close at 12 uW.
     - serious
     - Only the unit counter runs on the gated clock, and the phase register advances through a second,
       enable-gated clock gate.
     - Built: seq_power at typical (energy a flip, idle power) and fcr_110k printing the overhead with
       its parts. The sequencer draws more than its share of the split, see below.
   * - R9
     - The free-running clock forces many steps a period, so long whole-circuit runs approach the time
       limit of a run.
     - moderate
     - Each run flips once from the charge-balance guess, measures that corner's effective flip
       efficiency, VHV current and capacitor voltages, and then runs three cycles from the operating
       point they give (second review, S8 and S13).
     - Built: cpu_s printed by every whole-circuit run (fcr_110k, fcr_80k, fcr_restart, fcr_open),
       and the rows settled_110k and settled_80k, which hold VRECT to less than 1 % a cycle over the
       averaging window. The start is the model's charge balance with the probe's figures
       (tests/test_fcr_run.py holds the deck's closed form to the model's).

Later findings
--------------

These were found while building and are kept here with the same weight as the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - The array as outlined has 21 transmission gates. The series-parallel stacks of the phase table
       need 17 switches, and four more would add gate charge to a budget of 3.2 pF that the 17 already
       use up. Eleven of the 17 sit on nodes that never rise above a quarter of VRECT, where a PMOS never
       turns on, so they are NMOS only.
     - moderate
     - 17 switches, six of them bootstrapped transmission gates. The phase table still gives the
       rebuilt-voltage equation's 0.708 with ideal switches.
     - array_ideal (row eta_ideal) and array_phase.
   * - D2
     - With any XSPICE device in the circuit, ngspice cuts the truncation-error tolerance trtol from 7 to
       1 for the whole circuit. Together with a pulse clock, whose corners are breakpoints, a microsecond
       of the whole circuit took 1,300 steps and 40 s of CPU time.
     - serious
     - The benches set `xtrtol=7` and feed the 40 MHz clock as a sine from 50 ohm, which the sequencer's
       kit input buffer squares. They integrate with the trapezoidal rule and solve with KLU, which took
       about half the CPU time of Gear's method on the same run.
     - cpu_s of every whole-circuit run.
   * - D3
     - The sequencer draws more than the 2.5 uW of the overhead split at typical, because every flop of
       the unit counter costs about 54 fJ a clock edge and the clock buffer and second gate were left out
       of the split.
     - moderate
     - None yet. The goal overhead_uw (12 uW) is the binding figure. seq_power also stops with a time step
       too small at fast_hot, where no row needs it. It stops at 1.225 us in the A flip, and stopped at
       5.963 us near the end of the B flip when it ran a whole period. No node is named, and the cause is
       not found.
     - seq_power and the goal overhead_uw.
   * - D4
     - Whole-circuit runs stopped with a time step too small on a comparator's turn-on edge, at corners
       that changed from run to run, and one run at fast_hot flipped once too often in five cycles, so
       VRECT sagged to 1.9 V and the output power fell to 29 uW. The regenerative loop of the comparator
       had 1 fF and 0.5 fF on its two nodes and snapped within picoseconds.
     - serious
     - The stops came from steps that carried a whole edge of the comparator, pass gate or latch. The
       whole-circuit runs now use a charge tolerance of 0.1 fC and a 5 ns maximum step, and the drawn cell carries
       its extracted wiring instead of the 5 fF estimates (second review, S7).
     - fcr_110k and fcr_80k at fast_hot (rows pout_110k, pout_80k, eta_flip, settled and flips).
   * - D5
     - At the code picked at typ the whole circuit starts some 110 kHz flips more than 300 ns after
       their crossings at slow_cold and at ss, 70 C, 1.08 V.
     - serious
     - None yet.
     - Pending: flip_start.

Second review
-------------

The first cut was read as netlists and whole-circuit waveforms, and the plan was read again against
the specification. These findings come from that reading. *CI* means that a row of the sign-off
covers the case, *record* that a make target runs it outside CI and writes its table into
doc/records/, and *pending* that the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With VRECT held and Cp discharged, no terminal reaches VRECT, so no pass device conducts, no
       latch arms and flipping never starts.
     - serious
     - An idle timer in mf_rect forces the pass device of the higher terminal after about 20 us
       without a request, so the next peak conducts and arms the latch.
     - CI: idle_timer at every corner (fire time, VDDA power), idle_restart at typ, and the
       whole-circuit restart fcr_restart at typ (first flip within 40 us, terminals within
       3.3 V). Record: make restart-starts (three starts at every corner). Pending: the start at
       1.7 V on its own load when the higher terminal is falling.
   * - S2
     - A request that meets the clock edge gives the clock gate a runt first pulse that some flops
       take and others miss.
     - serious
     - The first gated edge loads one start flop of the requesting side, and everything else is
       enabled from it on the next edge, which adds one unit to the flip start.
     - Record: make seq-capture (doc/seq_capture.rst), 15 points at 1.5 ps at slow_cold and
       fast_hot on the synthesized netlist at transistor level. The new sequencer passes every
       point; the first cut fails 6 and 8 of 15.
   * - S3
     - FLIP_EN falling between a request and the first gated edge left the latch set and both pass
       devices off.
     - serious
     - FLIP_EN acts only at the latches' arm and set inputs, and the sequencer serves every request
       through to DONE.
     - CI: flipen_drop at typ (one DONE, latch cleared, both pass gates under comparator control).
   * - S4
     - A bootstrapped gate rises to about VHV above its node, and a check of VRECT and VGS alone
       passes while VDS or VGD exceed 3.3 V.
     - serious
     - The project's own measurement (benches/soa.py) holds every sg13_hv device to 3.3 V across
       each pair of terminals and every sg13_lv device to 1.65 V, and every whole-circuit run prints
       it. The bootstrap path and the level shifter were reworked.
     - CI: boot_switch at every corner with VHV at 3.15 V (rows boot_soa_hv, lsdrv_soa_hv,
       lsdrv_soa_lv), and the load-open run fcr_open at ss, 0 C, 1.32 V (rows open_soa_hv,
       open_soa_lv). Tests: tests/test_soa.py.
   * - S5
     - flip_trim printed a signed lag, so an early edge of any size passed, and one code trimmed at
       110 kHz could leave the 80 kHz edge more than 300 ns early.
     - serious
     - lag_ns is the largest absolute error of the four edges. The trim measures the chain delay at
       both frequencies and picks the code with the smaller worse error.
     - CI: flip_start and flip_start_mismatch. Tests: tests/test_flip_trim.py.
   * - S6
     - The reference started only from a fast VDDA ramp.
     - serious
     - A start-up that senses the core current.
     - CI: bias_start_slow and bias_start_zero at every corner.
   * - S7
     - A latch armed and set within one long step at a comparator's turn-on, and 60 to 95 fF of gate
       loads had been added to steer the step control.
     - serious
     - The loads are gone, the arming blank is a sized delay of about 285 ns (tens of ns in the plan, but the drawn comparator settles for about 250 ns after its turn-on), and the set gate's arming input
       sits next to VDDA, because charge shared from the set gate's stack set the latch at a turn-on
       edge once the loads were gone. Every logic net of mf_rect carries 2 fF of estimated wiring.
       The whole-circuit runs use Gear integration and a charge tolerance of 0.1 fC, because with the
       trapezoidal rule, or with 1 fC, latches still jumped inside one step as they armed, and a 5 ns
       maximum step.
     - CI: rect_blank at every corner, and two flips a cycle in fcr_110k and fcr_80k. Record: make
       step-check (doc/records/step_check.rst), where a 2.5 ns step moved the output power by 0.03 %
       at typ and 0.86 % at fast_hot and no flip by more than 3 ns.
   * - S8
     - A whole-circuit run took 13 to 25 min of CPU, and the runs started far from each corner's
       operating point.
     - serious
     - Each run measures one probe flip and starts from the operating point it gives at that
       corner, then runs three cycles. The sequencer's clock pin feeds the co-simulation bridge
       directly, without a kit buffer that switched at every edge (2.7 times faster) and without
       the clock gate's 4.9 fF, which held every step near 2 ns (a third faster with a 5 ns step).
       A run still takes 14 to 17 min of CPU, over the 8 min target, and neither a digital clock
       nor a looser charge tolerance held (doc/failures.rst). The block benches with long ramps or
       windows (cmp_trim, cmp_offset, flip_trim, seq_power, idle_restart) now cost a third to a
       tenth of what they did.
     - CI: cpu_s of every whole-circuit run, and the CI time printed by .ci/run.
   * - S9
     - Vr/VRECT at DONE includes the transducer's charge during the flip, so charge balance with it
       predicts too much power.
     - moderate
     - The benches print the charge and the effective efficiency.
     - CI: dq_flip_pc and eta_eff of fcr_110k and fcr_80k, and the model's agreement (goal
       model_error_pct), whose charge balance takes out the flip charge in the same way. Tests:
       tests/test_fcr_measure.py, tests/test_model_power.py.
   * - S10
     - The whole circuit at 130 kHz stopped with a time step too small.
     - serious
     - The same time-step fixes as S7.
     - Record: make speed-ends (doc/records/speed_ends.rst). At typ the fast speed gives 40.2 uW at
       130 kHz and the slow speed 31.5 uW at 110 kHz, with two flips a cycle.
   * - S11
     - The idle timer fired during an over-voltage hold and always forced A.
     - serious
     - The timer counts only with RSTN and FLIP_EN high and no over-voltage, forces the higher
       terminal, and yields to a set latch.
     - CI: idle_restart (the higher terminal is forced), fcr_open (no request during the hold).
   * - S12
     - The over-voltage trip moved from 2.72 to 3.24 V over corners and lost its hysteresis at ss,
       0 C, and the boosted-gate cascode passed 3.3 V near VRECT = 2.6 V.
     - serious
     - The bootstrap holds its cascode node at VHV while closed. A ratio detector (rhigh divider
       against an HBT Brokaw cell) trips at 3.014 to 3.023 V with 87 to 113 mV of hysteresis at
       every corner and crossing in its own sweep and now runs through the whole circuit, but it is
       too slow at small overdrive to hold the load-open run, so the diode stack stays. At ss, 0 C
       with VDDA at 1.32 V the diode stack did not trip either (VRECT reached 3.12 V), so the trip
       is open.
     - CI: boot_switch at every corner, ovd_sweep at every corner (rows ovd_trip and
       ovd_hysteresis). Pending: the trip and hysteresis of the diode stack.
   * - S13
     - Averaging five cycles with the clock running costs more than the 8 min target.
     - serious
     - Three cycles from the corner's own operating point, long cases as make targets.
     - CI: cpu_s. Record: the make targets of mk/whole.mk.
   * - S14
     - The eta_flip rows read Vr at DONE, which a shorter lag lowers with the same array.
     - moderate
     - The rows stay on Vr at DONE, and the benches print the effective figure beside it.
     - Tests: tests/test_fcr_measure.py (a known flip charge).
   * - S15
     - The kit's Verilog clock gate has no timing window, so an RTL sweep can never show S2.
     - moderate
     - The sweep runs on the synthesized netlist at transistor level.
     - Record: make seq-capture.
