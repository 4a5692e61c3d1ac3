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
     - Built: the sequencer's own Icarus testbench (phase table, one sequence a request, reset with no
       unknown output), and fcr_110k and fcr_80k, which count two flips a cycle (rows flips_110k and
       flips_80k). Pending: seq_sim with the latch modelled and requests at random clock phases.
   * - R2
     - FLIP_EN falling or RSTN pulsing mid-flip left a latch set that held both pass devices off, and
       VRECT decayed below what the VHV circuits need.
     - serious
     - RSTN and FLIP_EN reach mf_rect and stop the latches from setting. SPEED and FLIP_EN are sampled
       only while the sequencer is idle.
     - Pending: the fcr_110k variant at slow_cold with RSTN and FLIP_EN pulses mid-flip, and the long
       FLIP_EN = 0 case as a listed miss until the cold-start path exists.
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
     - Built: the unit test that lists sg13_hv devices below their rated length. Pending: the load-open
       run at 130 kHz, fast_hot.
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
     - Built: fcr_110k_meter, a known answer of 1 uA more from VHV (goal meter_delta_uw, 2.4 uW within
       5 %), and seq_power. The known-answer run still stops on a comparator turn-on edge (D4), so its
       goal is pending.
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
     - Runs of 6 cycles, one to settle and five to average, from the charge-balance operating point with
       an effective flip efficiency of 0.60, which is where fcr_110k settled at typical once the overhead
       drawn from VRECT is taken into account. A microsecond of the whole circuit was measured at about
       12 s of CPU time (D2), so the bench time is 50 minutes.
     - Built: cpu_s printed by fcr_110k, fcr_80k and fcr_110k_meter, and the rows settled_110k and
       settled_80k, which hold VRECT to less than 1 % a cycle over the averaging window.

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
       too small at fast_hot during the first flip, where no row needs it; the cause is not found.
     - seq_power and the goal overhead_uw.
   * - D4
     - Whole-circuit runs stopped with a time step too small on a comparator's turn-on edge, at corners
       that changed from run to run, and one run at fast_hot flipped once too often in five cycles, so
       VRECT sagged to 1.9 V and the output power fell to 29 uW. The regenerative loop of the comparator
       had 1 fF and 0.5 fF on its two nodes and snapped within picoseconds.
     - serious
     - The loop's nodes carry 5 fF of routing each, which let the failing 80 kHz case run through. Runs
       at other corners still stop, and fast_hot still loses VRECT, so the rows stay pending with their
       figures. The comparator's hysteresis at turn-on is the next thing to raise.
     - fcr_110k and fcr_80k at fast_hot (rows pout_110k, pout_80k, eta_flip, settled and flips).
