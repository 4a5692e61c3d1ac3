idle_restart: the idle timer restarts flipping from a terminal that no longer reaches VRECT

* Three starts, chosen by start, at 80 kHz. None of them lets a terminal reach VRECT by itself.
*   1: Cp discharged, VRECT held at 2.4 V (Vab swings 0 to 2 V)
*   2: Vab = -2 V, VRECT held at 2.4 V (Vab swings -2 to 0 V)
*   3: Vab = -1 V with VB rising, VRECT at 1.7 V on its load alone (Vab swings -1.5 to 0.5 V).
*      The timer starts at its end, so that it fires while VRECT is still at 1.7 V.
.param start=1 tmax=10n
.param freq=80k cp=80p rload=125k cload=680p
.param ipk={2*3.14159265*freq*cp}
.param vab0={start == 1 ? 0 : (start == 2 ? -2 : -1)}
.param theta={start == 3 ? 300 : 0}
.param vr0={start == 3 ? 1.7 : 2.4}
.param rhold={start == 3 ? 1e15 : 10}
.param tstop={start == 3 ? 14u : 60u}
.param vtimer={start == 3 ? 0.6 : 0}
.csparam tmax={tmax}
.csparam tstop={tstop}

Vdda vdda 0 {vdd}
Rrstn vdda rstn 10k
Rflip_en vdda flip_en 10k
Rtrim vdda trim3 10k

Xbias vdda 0 ibc ibr mf_bias
Xcmp va vb vrect vdda 0 ibc 0 0 0 trim3 0 0 0 trim3 outa outb mf_cmp
Xrect va vb vrect vrect vdda 0 ibr outa outb done rstn flip_en reqa reqb mf_rect

* transducer: Vab = c - cos(2 pi f t + theta) open circuit
Ipiezo vb va sin(0 {ipk} {freq} 0 0 {theta})
Cpiezo va vb {cp}

* load, and the bench supply that holds VRECT in starts 1 and 2
Rload vrect 0 {rload}
Cload vrect 0 {cload}
Vhold hold 0 {vr0}
Rhold hold vrect {rhold}

* DONE follows the request through an RC of 100 ns
XOR req reqa reqb vdda 0 sg13g2_or2_1
Rdelay req reqd 100k
Cdelay reqd 0 1p
XBUF done_src reqd vdda 0 sg13g2_buf_1
Rdone done_src done 1k

* Latches and the forcing latch start cleared, because RSTN is high from the start.
.ic v(vrect)={vr0} v(va)={max(vab0, 0)} v(vb)={max(-vab0, 0)} v(xrect.xtime.t)={vtimer}
+ v(xrect.arma)=0 v(xrect.armab)={vdd} v(xrect.qa)=0 v(xrect.qab)={vdd}
+ v(xrect.armb)=0 v(xrect.armbb)={vdd} v(xrect.qb)=0 v(xrect.qbb)={vdd}
+ v(xrect.fa)=0 v(xrect.fab)={vdd} v(xrect.fb)=0 v(xrect.fbb)={vdd}

* The 0.1 fC charge tolerance lets the step control see the latch nodes (see rect_blank). Gear with a
* 10 ns maximum step gave the figures of trtol 1 at 5 ns in half the Newton iterations, and at 50 ns
* a latch set before it armed.
.options rshunt=1e12 klu method=gear chgtol=1e-16

.control
set num_threads=1
save v(vdda) v(va) v(vb) v(vrect) v(xrect.fa) v(xrect.fb) v(xrect.gpa) v(xrect.gpb) v(xrect.a) v(xrect.b)
+ v(xrect.arma) v(xrect.armb) v(reqa) v(reqb)
tran 2n $&tstop 0 $&tmax
let fa = v(xrect.fa)/v(vdda)
let fb = v(xrect.fb)/v(vdda)
let gpa = v(xrect.gpa)/v(vrect)
let gpb = v(xrect.gpb)/v(vrect)
let cmpa = v(xrect.a)/v(vdda)
let cmpb = v(xrect.b)/v(vdda)
let arma = v(xrect.arma)/v(vdda)
let armb = v(xrect.armb)/v(vdda)
let reqan = v(reqa)/v(vdda)
let reqbn = v(reqb)/v(vdda)
wrdata restart.txt v(va) v(vb) v(vrect) fa fb gpa gpb cmpa cmpb arma armb reqan reqbn
.endc
.end
