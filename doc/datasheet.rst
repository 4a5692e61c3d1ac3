MATRIX-FLIP datasheet
=====================

MATRIX-FLIP rectifies the current of a piezoelectric receiver into a storage node and, at each zero
crossing of that current, flips the transducer's voltage through four on-chip MIM capacitors instead
of an inductor. Without the flip, every half cycle of the current would first have to recharge the
transducer's own 80 pF from -VRECT to +VRECT before any charge reaches the load. With it, the
terminal that was at VRECT is stepped down through three capacitor levels to ground, both terminals
are shorted, and the other terminal is stepped up through the same levels, so that it starts the
next half cycle at about 0.7 VRECT. The IP is built on IHP SG13G2 and needs no external component
besides the storage capacitor.

From an 80 pF transducer at 110 kHz with 2 V peak to peak open circuit it delivers at least 35 uW
into 680 pF // 125 kOhm, about four times what an ideal full bridge could take from the same source.

Characteristics
---------------

The figures below come from ``signoff run signoff/matrix_flip.toml`` in the clean-clone CI run of
revision 932f95b. *Extracted* means the whole circuit or block bench with the drawn comparator pair
(mf_cmp) extracted and every other block as its schematic with estimated wire loads. Corners are typ
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs
passives). Trim code 8 (zero trim) is used on both comparators unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Characteristic
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Source
   * - Output power, 110 kHz, SPEED = 1, 680 pF // 125 kOhm
     - at least 35 uW
     - 36.9 uW
     - 36.8 uW
     - 36.6 uW
     - extracted, fcr_110k
   * - VRECT, 110 kHz
     -
     - 2.149 V
     - 2.144 V
     - 2.140 V
     - extracted, fcr_110k
   * - Output power, 80 kHz, SPEED = 0
     - at least 24 uW
     - 25.7 uW
     - 25.7 uW
     - 24.9 uW
     - extracted, fcr_80k
   * - VRECT, 80 kHz
     -
     - 1.791 V
     - 1.794 V
     - 1.765 V
     - extracted, fcr_80k
   * - Flipping efficiency Vr/VRECT at DONE, 110 kHz
     - at least 0.62 (0.70 at typ, stretch)
     - 0.736
     - 0.738
     - 0.732
     - extracted, fcr_110k
   * - Effective flip efficiency, 110 kHz
     -
     - 0.612
     - 0.599
     - 0.621
     - extracted, fcr_110k
   * - Comparator input offset sigma before trim
     - at most 4 mV
     - 2.25 mV
     -
     -
     - extracted, 30 mismatch samples, cmp_offset
   * - Trim reach, shorter side of code 8
     - at least 16 mV
     - 19.9 mV
     - 17.3 mV
     - 24.1 mV
     - extracted, cmp_trim
   * - Flip start after trim, worst of four edges
     - at most 300 ns
     - 77.7 ns
     - not met
     - 128.1 ns
     - extracted, flip_trim
   * - Flip start after trim, 20 mismatch samples at typ
     - at most 300 ns
     - 46 to 128 ns
     -
     -
     - extracted, flip_trim
   * - Overhead from VDDA and VHV, 110 kHz
     -
     - 6.07 uW
     - 5.20 uW
     - 7.61 uW
     - extracted, fcr_110k
   * - Sequencer and its clock input from VDDD, two flips a 110 kHz period
     -
     - 4.84 uW
     -
     -
     - schematic, synthesized netlist on the kit's cells, seq_power
   * - Overhead in all
     - at most 12 uW at typ
     - 10.9 uW
     -
     -
     - sum of the two above
   * - Reference start-up from a 10 us VDDA ramp
     - at most 20 us
     - 11.4 us
     - 10.6 us
     - 11.6 us
     - schematic, bias_start
   * - Output power, 110 kHz, model
     - within 10 % of the transistors at typ
     - 39.8 uW (7.8 % high)
     - 39.2 uW
     - 39.3 uW
     - model, model bench
   * - MOPIR, 80 to 130 kHz (SPEED = 0 below 110 kHz), offset of ±3 times 4 mV
     - at least 4 (stretch)
     - 2.97
     - 2.94
     - 2.95
     - model, model bench
   * - MOPIR, 80 to 130 kHz (SPEED = 0 below 110 kHz), no offset
     -
     - 4.05
     - 3.96
     - 4.03
     - model, model bench
   * - Over-voltage trip of the diode-stack detector, slow rise
     - 2.9 to 3.1 V
     - 2.96 V
     - 3.05 V
     - no figure
     - schematic, ovd_sweep
   * - Over-voltage hysteresis
     - 50 to 150 mV
     - 86 mV
     - 37 mV
     - no figure
     - schematic, ovd_sweep
   * - Sequencer setup and hold slack, routed, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 4.03 ns, 0.134 ns
     -
     -
     - layout, seq_flow

Three characteristics are not met, and signoff/pending lists them with their reasons: the flip start
on the slow process, and the trip and hysteresis of the over-voltage detector, which is still the
first cut's diode stack. At the code picked at typ the whole circuit starts some 110 kHz flips more
than 300 ns after their crossings at slow_cold and at ss, 70 C with 1.08 V, and no code has been
picked for a slow part because the trim edge run loses its operating point there. MOPIR is a
stretch row. It reaches 4 at nominal offset but not with an untrimmed offset three times the 4 mV
sigma limit, where the worst point is 105 kHz at SPEED = 0 with the flip about 450 ns late. The
model's output power is 8 % above the transistors at 110 kHz and 11 % above at 80 kHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Level
     - Function
   * - VA, VB
     - 0 to VRECT
     - Transducer terminals. Each is rectified by its own sg13_hv PMOS pass device and flipped by
       the array.
   * - VRECT
     - 1.7 to 3.2 V
     - Rectified output. The storage capacitor and the load connect here.
   * - VHV
     - VRECT
     - Supply of the comparators, level shifters and switch drivers. Strap it to VRECT outside the
       IP. It is a separate pin so that its current can be metered.
   * - VDDA
     - 1.2 V ±10 %
     - Reference, comparator bias, latches and level-shifter low rail.
   * - VDDD
     - 1.2 V ±10 %
     - Sequencer. It may share a supply with VDDA.
   * - VSS
     - 0 V
     - Ground.
   * - CLK
     - 0 / VDDD
     - 40 MHz bench clock. Every phase unit is one period (25 ns). It is gated off inside the IP
       between flips.
   * - RSTN
     - 0 / VDDD
     - Reset, active low. It clears a set flip latch at once and stops new flips.
   * - FLIP_EN
     - 0 / VDDD
     - Flipping enable. Low stops the latches from arming, so the IP runs as an active full bridge.
   * - SPEED
     - 0 / VDDD
     - Phase length. High gives 4 units a phase (110 to 130 kHz), low 6 units (80 to 110 kHz).
       It is sampled only between flips.
   * - TRIMA[3:0], TRIMB[3:0]
     - 0 / VDDA
     - Static offset trim of comparators A and B, code 8 is zero trim.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA, VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Transducer
     - 80 pF, 2 V peak to peak open circuit
   * - Frequency
     - 80 to 110 kHz at SPEED = 0, 110 to 130 kHz at SPEED = 1
   * - Load
     - 680 pF // 125 kOhm (the characterised load)
   * - VRECT
     - 1.5 V at least for the VHV circuits to work, 3.3 V at most for the sg13_hv devices
   * - CLK
     - 40 MHz, with a source impedance and edges like those of a kit buffer

Normal operation
----------------

Between flips the IP is an active full bridge. A common-gate comparator on each terminal (mf_cmp)
turns on that terminal's pass device while the terminal is above VRECT, and cross-coupled NMOS hold
the other terminal at ground (mf_rect). The flip latch of a side arms once its pass device has
conducted for a blank of about 300 ns, and when the transducer current crosses zero the comparator
turns off and sets the latch. A set latch holds both pass devices off and raises its request.

The request opens the sequencer's clock gate (mf_seq). The first gated edge loads a start flop only,
so a request that meets a clock edge can at worst delay the flip by one unit. The sequencer then
steps the seven phases of the flip through eleven level-shifted switch lines (mf_lsdrv) into the
array (mf_array), each phase followed by one unit in which only the lines that stay closed across it
are high. At SPEED = 1 a flip takes 875 ns, at SPEED = 0 1225 ns. DONE then pulses for one unit,
clears the latch and lets the clock gate close, and the pass devices return to comparator control.

The figure below shows one A flip of the whole circuit at the typical corner (110 kHz, SPEED = 1,
trim code 8), from the run of fcr_110k that ``make whole`` leaves, on the circuits of revision
932f95b. VA steps down through its three levels to ground while VB is held at ground, then VB steps
up. The short dips of the grounded terminal at each step are the charge-sharing pulses
across its ground switch.

.. image:: flip.png
   :alt: VA, VB and VRECT through one A flip at 110 kHz, typical corner

Flipping efficiency
~~~~~~~~~~~~~~~~~~~

With ideal switches the seven phases rebuild Vr/VRECT = 0.708 at x = 18, the rebuilt-voltage
equation of the reference paper (ISSCC 2017, paper 22.2, equation 1) with the product's upper limit
read as (N - 3)/2. The specification's flipping efficiency is Vr/VRECT at the end of the flip, which
is how the field measures it. That figure holds the charge that the transducer current itself adds
between the crossing and DONE, so the output power follows the effective efficiency, which is
Vr/VRECT at DONE less that charge over Cp·VRECT. Both are in the table above.

Output power against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes its block figures from the simulations of the model bench at typ in the CI run of
revision 932f95b and gives output power over each speed's range. The points are whole-circuit
runs at typ from the record of the ends of the speed ranges (doc/records/speed_ends.rst, revision
37c3d49, same circuits apart from the time step). The model runs 6 to 11 % above the transistors,
because its effective flip efficiency is about 0.01 high and it does not see the switches' junction
capacitance. MOPIR is the output power over that of an ideal full bridge at its own optimal VRECT
(f·Cp·Voc², 8.8 uW at 110 kHz). At nominal offset it is 3.9 to 4.5 over both ranges, lowest at the
top of the slow range, where the 1225 ns flip takes the largest share of the half cycle.

.. image:: pout_frequency.png
   :alt: Output power against frequency, model curves and whole-circuit points

.. image:: mopir_frequency.png
   :alt: MOPIR against frequency from the model

Trim procedure
--------------

Each comparator has a 4-bit current DAC on static pins. Code 8 is zero trim, lower codes move the
trip point down and higher codes up. The trip transfer of comparator A at the typical corner is below
(bench trim_transfer of ``make plots``, extracted comparator, on the circuits of revision 932f95b).
Its step grows with the code, from about 2 mV near code 0 to about 8 mV near code 15, and the short
side reaches at least 16 mV at every corner.

.. image:: trim_transfer.png
   :alt: Trip shift of comparator A against its trim code, typical corner

The trim is found once per part, at 27 C and 1.2 V, and serves both speeds. The bench flip_trim
(benches/flip_trim.py) does it on the transistors as follows.

1. With both codes at 8, measure each comparator's trip (VA - VRECT at its turn-off) on a ramp at the
   input slope of a 110 kHz crossing (38 mV/us), and again at the 80 kHz slope (20 mV/us). The trip
   at each slope holds that comparator's offset and its delay at that slope.
2. Time the rest of the flip-start chain (latch, down-shift, start flop and first unit, level
   shifter) at both frequencies from one A edge run each at code 8.
3. From these, predict for any code the flip-start error at both frequencies from its 110 kHz trip
   alone, because the code moves the offset and nothing else.
4. Search each side's code from code 8 until two adjacent codes straddle a zero of the summed errors
   at 110 and 80 kHz, and pick, among the codes measured, the one whose larger error of the two is
   smaller. A code that puts the 110 kHz edge on its crossing leaves the 80 kHz edge early by about
   the systematic delay, so the chosen code balances the two.
5. Set the codes on TRIMA and TRIMB and measure all four edges (A and B, 80 and 110 kHz) at the
   operating corner. The largest absolute error of the four, early or late, is the flip-start
   figure.

What is left after trim is half a code of offset (about 1.3 mV, or 35 ns at 110 kHz and 65 ns at
80 kHz) and the drift of a 27 C trim to 0 C and 70 C, which the flip_start row limits at
every corner. In the CI run of revision 932f95b the procedure picked code 9 for both comparators at
typ (77.7 ns at 110 kHz and 3.4 ns at 80 kHz after trim) and code 8 at fast_hot (128.1 ns), and the
20 mismatch samples gave 46 to 128 ns. The flip start is not met on the slow process. The trim edge
run loses its operating point there, so no code has been picked, and the code picked at typ starts
some flips more than 300 ns late.

Modes
-----

FLIP_EN low
  The latches do not arm, so no new flip starts and the IP is an active full bridge. A flip already
  requested is served through to DONE. On this source an active full bridge can hold at most about
  0.8 V into 125 kOhm, so VRECT decays while FLIP_EN is low (see Hold times).

RSTN low
  RSTN low clears a set latch at once and stops the latches from setting, and the sequencer's flops
  reset asynchronously, so every switch opens. RSTN must stay low until both VDDA and VDDD are up,
  because a latch that sets while VDDD is absent is never cleared. In this revision a reset in the
  middle of a flip opens every switch at once and can leave the falling terminal between levels,
  where no comparator turns on. Flipping then resumes only when the idle timer fires. In the
  recorded case (110 kHz, slow_cold, RSTN low for 2 us in phase 1, doc/records/pulses.rst) the
  output fell to 21.6 uW at 1.5 flips a cycle over the five cycles of the run. A pulse on FLIP_EN instead leaves the output
  unchanged (36.5 uW).

Over-voltage stop
  An over-voltage detector on VRECT stops new flips near 3.0 V, so that a light or open load cannot
  drive VRECT past the 3.3 V that the sg13_hv devices allow, and lets them resume about 0.1 V lower.
  The active bridge keeps running during the hold. In this revision the detector is three diode
  drops and an inverter. It trips at 2.96 V at typ and 3.05 V at slow_cold with 86 and 37 mV of
  hysteresis, its fast_hot sweep gives no figure, and at ss, 0 C with VDDA at 1.32 V it does not trip
  below 3.12 V. An open load is therefore not yet held safely at every corner.

Idle restart
  Flipping can start only from a conducting pass device. If RSTN and FLIP_EN are high, no
  over-voltage is flagged and no request has come for about 20 us, the idle timer turns on the pass
  device of the terminal that is already the higher one for about 1 us. The next peak then conducts
  and arms a latch, and flipping resumes within two periods. A request or a set latch overrides the
  timer, so it never fires in normal operation.

Hold times
  The SoC that drives RSTN and FLIP_EN is itself powered from VRECT, and flipping must resume while
  VRECT is above 1.7 V. With flipping stopped, the transducer's 1 V amplitude can no longer reach
  VRECT, so VRECT decays through the load alone (125 kOhm // 680 pF, 85 us). From the operating
  points above, that gives about 20 us of hold at 110 kHz (2.15 V down to 1.7 V) and
  about 4 us at 80 kHz (1.79 V down to 1.7 V). These are calculated from the decay, not simulated.

Overhead
--------

The overhead is the power that the reference, comparators, rectifier logic, drivers and sequencer
draw from the three supply pins. At typ it is 10.9 uW against the specification's 12 uW:
6.07 uW from VDDA and VHV at 110 kHz (fcr_110k) and 4.84 uW of the sequencer from VDDD (seq_power).
Whatever VHV draws comes straight off the output, because VHV is strapped to VRECT. The model bench
splits it at typ into 0.69 uA of standing current and 7.65 pC a flip of switch, bootstrap, driver
and level-shifter charge.

Layout
------

The comparator pair with its trim DACs is drawn (layout/mf_cmp.py), with common-centroid input pairs,
and is clean in KLayout DRC and netgen LVS. Every bench that holds mf_cmp simulates its extracted
netlist. The other blocks are simulated as schematics with estimated wire loads.

.. image:: mf_cmp_layout.png
   :alt: Layout of the comparator pair mf_cmp

The plots are drawn by doc/plots.py from the runs of ``make plots``.
