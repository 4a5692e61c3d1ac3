* figures of a whole-circuit run: power, VRECT settling, overhead, flips and Vr/VRECT
.control
let period = 1/freq

* averaging window: the last five cycles
let t_from = (cycles-5)*period
let t_to = cycles*period

let p_load = v(vrect)*v(vrect)/rload
meas tran p_out avg p_load from=$&t_from to=$&t_to
meas tran vrect_mean avg v(vrect) from=$&t_from to=$&t_to
let pout_uw = p_out*1e6
let vrect_v = vrect_mean

* cycle-to-cycle movement of VRECT
let cycle = cycles-5
let vrect_drift_pct = 0
let last_mean = 0
while cycle lt cycles
  let t_a = cycle*period
  let t_b = (cycle+1)*period
  meas tran cycle_mean avg v(vrect) from=$&t_a to=$&t_b
  if cycle gt cycles-5
    let change = abs(cycle_mean - last_mean)/last_mean*100
    if change gt vrect_drift_pct
      let vrect_drift_pct = change
    end
  end
  let last_mean = cycle_mean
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
let flips_per_cycle = (flips_a + flips_b)/5
print pout_uw vrect_v vrect_drift_pct flips_a flips_b flips_done flips_per_cycle
print overhead_uw overhead_vdda_uw overhead_vhv_uw

* with no DONE in the window this divides by zero, so the run fails
let ratio = abs(v(va)[1,samples-1] - v(vb)[1,samples-1])/v(vrect)[1,samples-1]
let eta_f = mean(ratio*done_edge)/mean(done_edge)
print eta_f
rusage time
.endc
