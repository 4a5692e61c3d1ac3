cmp_offset: comparator A trip point at trim code 8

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
* DONE held low
RDONE done 0 1k

* VA: a DC sweep from +30 mV to -20 mV finds the turn-off trip within 0.5 mV. The transient then
* starts at +30 mV, falls to 6 mV above that trip, waits 1 us and ramps down 8.5 mV at 5 mV/us. The
* transient trip lies up to 1.3 mV above the DC one, where the pass device loads VA, and without the
* wait it came up to 0.28 mV lower than on a ramp from +30 mV, because the comparator's nA nodes were
* still settling. The comparator delay shifts every sample's trip by about the same 1 mV at that
* slope, which the sigma drops.
VAS vas 0 PWL(0 2.43 1u 2.43)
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
save v(va) v(vhv) v(outa)
dc vas 2.43 2.38 -0.5m
meas dc vas_trip when v(outa)=1.2 fall=1
let top = vas_trip + 6m
let bottom = vas_trip - 2.5m
set top = "$&top"
set bottom = "$&bottom"

* a reset keeps the sample's mismatch draw and starts the transient from its own operating point
reset
alter @vas[pwl] = [ 0 2.43 0.5e-6 2.43 1e-6 $top 2e-6 $top 3.7e-6 $bottom 4e-6 $bottom ]
tran 5n 4u 0 20n
.endc

.include benches/trip_offset.inc
.end
