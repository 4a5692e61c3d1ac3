* sequencer power from flip energy and idle power, and agreement with the RTL
.control

* A measure past the end of the data reads up to the last point without an error,
* so a run that stopped early would give a plausible power over part of the window.
let t_end = tidle_to
let t_last = 0
let t_last = time[length(time) - 1]
if t_last < t_end
  echo "seq_power: the run ends at $&t_last s, before the idle window does, so no figures are printed"
else

  * flip energy and idle power
  let power = -v(vddq) * i(vddq)
  meas tran e_window integ power from=$&tstart to=$&tidle_from
  meas tran p_idle avg power from=$&tidle_from to=$&tidle_to
  meas tran t_done_a when v(done)=0.6 rise=1
  meas tran t_done_b when v(done)=0.6 rise=2

  * gates against RTL, as the time in which either side holds the other level
  let dev0 = abs(v(g0) - v(r0))
  let dev1 = abs(v(g1) - v(r1))
  let dev2 = abs(v(g2) - v(r2))
  let dev3 = abs(v(g3) - v(r3))
  let dev4 = abs(v(g4) - v(r4))
  let dev5 = abs(v(g5) - v(r5))
  let dev6 = abs(v(g6) - v(r6))
  let dev7 = abs(v(g7) - v(r7))
  let dev8 = abs(v(g8) - v(r8))
  let dev9 = abs(v(g9) - v(r9))
  let dev10 = abs(v(g10) - v(r10))
  let devdone = abs(v(done) - v(r_done))
  meas tran q0 integ dev0 from=$&tstart to=$&t_end
  meas tran q1 integ dev1 from=$&tstart to=$&t_end
  meas tran q2 integ dev2 from=$&tstart to=$&t_end
  meas tran q3 integ dev3 from=$&tstart to=$&t_end
  meas tran q4 integ dev4 from=$&tstart to=$&t_end
  meas tran q5 integ dev5 from=$&tstart to=$&t_end
  meas tran q6 integ dev6 from=$&tstart to=$&t_end
  meas tran q7 integ dev7 from=$&tstart to=$&t_end
  meas tran q8 integ dev8 from=$&tstart to=$&t_end
  meas tran q9 integ dev9 from=$&tstart to=$&t_end
  meas tran q10 integ dev10 from=$&tstart to=$&t_end
  meas tran qdone integ devdone from=$&tstart to=$&t_end

  * The clock is gated between flips, so a rectifier period draws the idle power plus the energy
  * of its two flips above idle, which we take from the flip window around A and B.
  let e_flip = (e_window - p_idle * (tidle_from - tstart)) / 2
  let p_period = p_idle + 2 * e_flip / tper
  let p_uw = p_period * 1e6
  let p_idle_uw = p_idle * 1e6
  let e_flip_pj = e_flip * 1e12
  let flip_ns = (t_done_a - tflip_a) * 1e9
  compose deviations values q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qdone
  let rtl_mismatch_ns = vecmax(deviations) / v(vddq)[0] * 1e9
  print p_uw p_idle_uw e_flip_pj flip_ns rtl_mismatch_ns
end
.endc
