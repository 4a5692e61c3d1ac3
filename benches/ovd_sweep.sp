ovd_sweep: over-voltage detector of mf_rect on slow up and down ramps of VRECT

* VRECT holds at 2.4 V, ramps to 3.4 V and back at 0.625 mV/us, through the storage capacitor
Vr vr 0 pwl(0 2.4 40u 2.4 1640u 3.4 3240u 2.4)
Rr vr vrect 1k
Cr vrect 0 680p
Vdd vdda 0 {vdd}

* reference, its other output loaded by a comparator mirror
VH1 vh1 0 2.4
XD1 ib1 ib1 vh1 vh1 sg13_hv_pmos w=16u l=2u ng=4
Xbias vdda 0 ib1 ibias mf_bias

.include ip/mf_rect.spice
Xovd vrect vdda 0 ibias ov ovn mf_rect_ovd

* loads: the enable gate on OVN and one gate on OV
Xen en vdda vdda ovn vdda 0 mf_rect_nand3
Xload ovb ov vdda 0 mf_rect_inv

.options method=gear reltol=1e-4
.save v(vrect) v(ov) v(ovn) i(vr) i(vdd)
.tran 100n 3240u 0 200n

.control
run

meas tran trip_v find v(vrect) when v(ov)=0.6 rise=1
meas tran release_v find v(vrect) when v(ov)=0.6 fall=1
meas tran ov_start_v max v(ov) from=0 to=40u
meas tran ivrect avg i(vr) from=20u to=40u
let hyst_mv = (trip_v - release_v) * 1000
let p_vrect_nw = -2.4 * ivrect * 1e9
print trip_v
print release_v
print hyst_mv
print p_vrect_nw
print ov_start_v
.endc

.end
