cmp_offset: comparator A trip point at trim code 8, delay and idle current

* supplies, VRECT strapped to VHV
VHVS vhvs 0 2.4
RHV vhvs vhv 10
CHV vhv 0 100p
VDDA vdda 0 {vdd}

* the reference that feeds both blocks in the IP
XBIAS vdda 0 ib1 ib2 mf_bias

* static pins, code 8 on both comparators
VHI hi 0 {vdd}
RTA3 hi ta3 1k
RTB3 hi tb3 1k
RRST hi rstn 1k
RFE hi flipen 1k

* DONE from the sequencer, one 25 ns unit after each set
VDONE donep 0 PWL(0 0 14.5u 0 14.501u {vdd} 14.525u {vdd} 14.526u 0 19u 0 19.001u {vdd} 19.025u {vdd} 19.026u 0)
RDONE donep done 1k

* VA: ramp from +30 mV to -20 mV at 5 mV/us, back up, a 38 mV/us ramp, then idle at 0 V. The
* comparator delay shifts every sample's trip by the same 0.7 mV at 5 mV/us, which the sigma drops.
VAS vas 0 PWL(0 2.43 4u 2.43 14u 2.38 15u 2.38 16u 2.44 17u 2.44 18.105u 2.40 18.6u 2.36 20u 2.36 21u 0 26u 0)
RAS vas va 100
VBS vbs 0 0
RBS vbs vb 10k

XCMP va vb vhv vdda 0 ib1 0 0 0 ta3 0 0 0 tb3 outa outb mf_cmp
XRECT va vb vhv vhv vdda 0 ib2 outa outb done rstn flipen reqa reqb mf_rect

* latch A armed and clear at the start
.ic v(xrect.arma)=1.2 v(xrect.armab)=0 v(xrect.qa)=0 v(xrect.qab)=1.2 v(xrect.armb)=0 v(xrect.armbb)=1.2 v(xrect.qb)=0 v(xrect.qbb)=1.2

* A 0.1 fC charge tolerance, as the whole-circuit decks, because at the trip the latch sets and the
* pass gate switches, and with 10 fC three of 30 samples stopped there with a time step too small.
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(va) v(vhv) v(outa) i(vhvs) i(vdda)
tran 5n 26u 0 20n
.endc

.include benches/trip_offset.inc

.control
* delay on the 38 mV/us ramp, from the crossing of that trip point
meas tran t_cross when vin=vos_v fall=1 from=16.5u
meas tran t_out when v(outa)=1.2 fall=1 from=16.5u
let t_delay_ns = (t_out - t_cross) * 1e9
print t_delay_ns

* idle currents with both terminals low
meas tran i_vhv avg i(vhvs) from=23u to=26u
meas tran i_vdda avg i(vdda) from=23u to=26u
let i_vhv_ua = -i_vhv * 1e6
let i_vdda_ua = -i_vdda * 1e6
print i_vhv_ua
print i_vdda_ua
.endc
.end
