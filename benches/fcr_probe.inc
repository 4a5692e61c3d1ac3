* operating point from the probe flip: effective flip efficiency, VHV current and capacitor voltages
.control
let omega = 2*pi*freq

* the A-flip ends when DONE rises
meas tran probe_t_done when v(xdut.done)=0.6 rise=1 from=$&lead
let t_caps = probe_t_done + 50n
let vab = v(va) - v(vb)
meas tran probe_vab find vab at=probe_t_done
meas tran probe_vrect find v(vrect) at=probe_t_done

* Vr at DONE less what the transducer current added to Cp between its crossing and DONE
let probe_eta_done = abs(probe_vab)/probe_vrect
let probe_dq = ipk/omega*(1 - cos(omega*(probe_t_done - lead)))
let probe_eta_a = probe_eta_done - probe_dq/(cp*probe_vrect)

* VHV current: the standing part before the crossing, and the charge of one flip twice a period
let t_settle = 0.4u
meas tran probe_i_static avg i(vhv_meter) from=$&t_settle to=$&lead
meas tran probe_q_total integ i(vhv_meter) from=$&lead to=$&t_caps
let probe_q_flip = probe_q_total - probe_i_static*(t_caps - lead)
let probe_iovh = probe_i_static + 2*freq*probe_q_flip

* charge balance with the measured figures (Voc = 1 V)
let vr_start = (4*freq*cp - probe_iovh)/(1/rload + 2*freq*cp*(1 - probe_eta_a))
let scale = vr_start/probe_vrect

* capacitor voltages after the flip, scaled to the new VRECT
let c1 = v(xdut.xarray.p1) - v(xdut.xarray.m1)
let c2 = v(xdut.xarray.p2) - v(xdut.xarray.m2)
let c4 = v(xdut.xarray.p4) - v(xdut.xarray.m4)
meas tran probe_c1 find c1 at=t_caps
meas tran probe_c2 find c2 at=t_caps
meas tran probe_c3 find v(xdut.xarray.p3) at=t_caps
meas tran probe_c4 find c4 at=t_caps
let start_c1 = probe_c1*scale
let start_c2 = probe_c2*scale
let start_c3 = probe_c3*scale
let start_c4 = probe_c4*scale

let probe_iovh_ua = probe_iovh*1e6
print probe_eta_done probe_eta_a probe_iovh_ua vr_start
echo "start eta_a=$&probe_eta_a iovh=$&probe_iovh cap1=$&start_c1 cap2=$&start_c2 cap3=$&start_c3 cap4=$&start_c4"
.endc
