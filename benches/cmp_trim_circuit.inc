* comparator A with its reference and rectifier load, for the trim benches

* supplies, VRECT strapped to VHV
VHVS vhvs 0 2.4
RHV vhvs vhv 10
CHV vhv 0 100p
VDDA vdda 0 {vdd}

* the reference that feeds both blocks in the IP
XBIAS vdda 0 ib1 ib2 mf_bias

* trim code of comparator A, B stays at 8
.param code=8
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}
VTA0 ta0p 0 {vdd*bit0}
VTA1 ta1p 0 {vdd*bit1}
VTA2 ta2p 0 {vdd*bit2}
VTA3 ta3p 0 {vdd*bit3}
RTA0 ta0p ta0 1k
RTA1 ta1p ta1 1k
RTA2 ta2p ta2 1k
RTA3 ta3p ta3 1k
VHI hi 0 {vdd}
RTB3 hi tb3 1k
RRST hi rstn 1k
RFE hi flipen 1k
RDONE done 0 1k

* VA: for each code a ramp from +80 mV to -40 mV at 20 mV/us finds the turn-off trip
* within the comparator's delay. The fine pass starts at +80 mV, falls to 8 mV above that trip, waits
* 1 us for the comparator's nA nodes to settle and ramps down 11 mV at 1 mV/us. A DC sweep would be
* quicker, but its operating point fails at slow_cold.
VAS vas 0 PWL(0 2.48 0.5u 2.48 6.5u 2.36)
RAS vas va 100
VBS vbs 0 0
RBS vbs vb 10k

XCMP va vb vhv vdda 0 ib1 ta0 ta1 ta2 ta3 0 0 0 tb3 outa outb mf_cmp
XRECT va vb vhv vhv vdda 0 ib2 outa outb done rstn flipen reqa reqb mf_rect

.ic v(xrect.arma)=1.2 v(xrect.armab)=0 v(xrect.qa)=0 v(xrect.qab)=1.2 v(xrect.armb)=0 v(xrect.armbb)=1.2 v(xrect.qb)=0 v(xrect.qbb)=1.2

.options method=gear reltol=1e-4
