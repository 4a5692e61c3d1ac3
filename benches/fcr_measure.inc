* figures of a whole-circuit run: power, VRECT settling, overhead, flips, Vr/VRECT and the flip charge
.control
let period = 1/freq
let omega = 2*pi*freq

* averaging window: the last two cycles
let t_from = (cycles-2)*period
let t_to = cycles*period

let p_load = v(vrect)*v(vrect)/rload
meas tran p_out avg p_load from=$&t_from to=$&t_to
meas tran vrect_mean avg v(vrect) from=$&t_from to=$&t_to
let pout_uw = p_out*1e6
let vrect_v = vrect_mean

* VRECT change over each cycle, taken at the same phase at both ends, from the start on (1 ns
* early, so that the last end falls inside the run)
let vrect_drift_pct = 0
let cycle = 0
meas tran vrect_before find v(vrect) at=0
while cycle lt cycles
  let t_end = (cycle+1)*period - 1n
  meas tran vrect_after find v(vrect) at=$&t_end
  let change = abs(vrect_after - vrect_before)/vrect_before*100
  if change gt vrect_drift_pct
    let vrect_drift_pct = change
  end
  let vrect_before = vrect_after
  let cycle = cycle + 1
end

* overhead from VDDA and VHV
let p_vdda = -v(vdda)*i(vdda)
let p_vhv = v(vrect)*i(vhv_meter)
meas tran p_vdda_avg avg p_vdda from=$&t_from to=$&t_to
meas tran p_vhv_avg avg p_vhv from=$&t_from to=$&t_to
let overhead_uw = (p_vdda_avg + p_vhv_avg)*1e6
let overhead_vdda_uw = p_vdda_avg*1e6
let overhead_vhv_uw = p_vhv_avg*1e6

* Overhead meter: the cycle with extra_ua more from VHV against the one before, which must differ
* by extra_ua x VRECT
if extra_ua gt 0
  let t_extra = cycles*period
  let t_after = (cycles + 1)*period - 1n
  let t_before = (cycles - 1)*period
  meas tran p_vhv_extra avg p_vhv from=$&t_extra to=$&t_after
  meas tran p_vhv_before avg p_vhv from=$&t_before to=$&t_extra
  meas tran vrect_extra avg v(vrect) from=$&t_extra to=$&t_after
  let meter_delta_uw = (p_vhv_extra - p_vhv_before)*1e6
  let meter_expect_uw = extra_ua*vrect_extra
  let meter_ratio = meter_delta_uw/meter_expect_uw
  print meter_delta_uw meter_expect_uw meter_ratio
end

* flips and rebuilt voltage at each DONE
let samples = length(time)
let t_now = time[1,samples-1]
let in_window = (t_now gt t_from) and (t_now lt t_to)
let done_now = v(xdut.done)[1,samples-1] gt 0.6
let done_before = v(xdut.done)[0,samples-2] gt 0.6
let done_edge = done_now * (1 - done_before) * in_window
let reqa_edge = (v(xdut.reqa)[1,samples-1] gt 0.6) * (v(xdut.reqa)[0,samples-2] le 0.6) * in_window
let reqb_edge = (v(xdut.reqb)[1,samples-1] gt 0.6) * (v(xdut.reqb)[0,samples-2] le 0.6) * in_window
let flips_a = mean(reqa_edge)*length(reqa_edge)
let flips_b = mean(reqb_edge)*length(reqb_edge)
let flips_done = mean(done_edge)*length(done_edge)
let flips_per_cycle = (flips_a + flips_b)/2
print pout_uw vrect_v vrect_drift_pct flips_a flips_b flips_done flips_per_cycle
print overhead_uw overhead_vdda_uw overhead_vhv_uw

* with no DONE in the window this divides by zero, so the run fails
let vrect_now = v(vrect)[1,samples-1]
let ratio = abs(v(va)[1,samples-1] - v(vb)[1,samples-1])/vrect_now
let eta_f = mean(ratio*done_edge)/mean(done_edge)

* Charge that the transducer current put on Cp between its last zero crossing and DONE. The
* crossings fall at lead + k T/2, and the effective efficiency takes this charge out of Vr.
let half = period/2
let since = t_now - lead - half*floor((t_now - lead)/half)
let dq = ipk/omega*(1 - cos(omega*since))
let dq_flip_pc = mean(dq*done_edge)/mean(done_edge)*1e12
let eta_eff = mean((ratio - dq/(cp*vrect_now))*done_edge)/mean(done_edge)
print eta_f eta_eff dq_flip_pc
rusage time
.endc
