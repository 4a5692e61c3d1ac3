rect_blank: the flip latches arm after a blank in conduction and set at the turn-off edge

* transducer and load at the 110 kHz operating point
.param freq=110k cp=80p rload=125k cload=680p vr0=2.4 tmax=5n
.param ipk={2*3.14159265*freq*cp}
.csparam tmax={tmax}

Vdda vdda 0 {vdd}
Vrstn rstn_src 0 pwl(0 0 100n 0 101n {vdd})
Rrstn rstn_src rstn 10k
Rflip_en vdda flip_en 10k
Rtrim vdda trim3 10k

* The comparator edges are read at the latch inputs, after the down-shift to VDDA.
* Each copy starts 0.3 V below VRECT with its current at the peak, so its comparator turns on
* at about 0.45 us and off at the current zero crossing, a quarter period in. DONE follows the
* request through an RC of 100 ns.
* copy 1: A conducts first
Xbias1 vdda 0 ibc1 ibr1 mf_bias
Xcmp1 va1 vb1 vrect1 vdda 0 ibc1 0 0 0 trim3 0 0 0 trim3 outa1 outb1 mf_cmp
Xrect1 va1 vb1 vrect1 vrect1 vdda 0 ibr1 outa1 outb1 done1 rstn flip_en reqa1 reqb1 mf_rect
Ipiezo1 vb1 va1 sin(0 {ipk} {freq} 0 0 90)
Cpiezo1 va1 vb1 {cp}
Rload1 vrect1 0 {rload}
Cload1 vrect1 0 {cload}
XOR1 req1 reqa1 reqb1 vdda 0 sg13g2_or2_1
Rdelay1 req1 reqd1 100k
Cdelay1 reqd1 0 1p
XBUF1 done_src1 reqd1 vdda 0 sg13g2_buf_1
Rdone1 done_src1 done1 1k

* copy 2: B conducts first
Xbias2 vdda 0 ibc2 ibr2 mf_bias
Xcmp2 va2 vb2 vrect2 vdda 0 ibc2 0 0 0 trim3 0 0 0 trim3 outa2 outb2 mf_cmp
Xrect2 va2 vb2 vrect2 vrect2 vdda 0 ibr2 outa2 outb2 done2 rstn flip_en reqa2 reqb2 mf_rect
Ipiezo2 va2 vb2 sin(0 {ipk} {freq} 0 0 90)
Cpiezo2 va2 vb2 {cp}
Rload2 vrect2 0 {rload}
Cload2 vrect2 0 {cload}
XOR2 req2 reqa2 reqb2 vdda 0 sg13g2_or2_1
Rdelay2 req2 reqd2 100k
Cdelay2 reqd2 0 1p
XBUF2 done_src2 reqd2 vdda 0 sg13g2_buf_1
Rdone2 done_src2 done2 1k

.ic v(vrect1)={vr0} v(va1)={vr0 - 0.3} v(vb1)=0 v(vrect2)={vr0} v(vb2)={vr0 - 0.3} v(va2)=0
* A latch node swings only a few fC, below ngspice's default chgtol of 10 fC, so with the
* defaults (and trtol 7) the step control accepted steps in which a latch jumped to its other
* state at the comparator's turn-on edge. chgtol and trtol are set so that it sees them.
.options rshunt=1e12 klu trtol=1 chgtol=1e-16

.control
set num_threads=1
save v(vdda) v(xrect1.a) v(xrect1.b) v(xrect2.a) v(xrect2.b) v(reqa1) v(reqb1) v(reqa2) v(reqb2)
+ v(xrect1.arma) v(xrect1.armb) v(xrect2.arma) v(xrect2.armb)
tran 1n 3u 0 $&tmax
let cmpa1 = v(xrect1.a)/v(vdda)
let cmpb1 = v(xrect1.b)/v(vdda)
let cmpa2 = v(xrect2.a)/v(vdda)
let cmpb2 = v(xrect2.b)/v(vdda)
let arma1 = v(xrect1.arma)/v(vdda)
let armb1 = v(xrect1.armb)/v(vdda)
let arma2 = v(xrect2.arma)/v(vdda)
let armb2 = v(xrect2.armb)/v(vdda)
let reqa1n = v(reqa1)/v(vdda)
let reqb1n = v(reqb1)/v(vdda)
let reqa2n = v(reqa2)/v(vdda)
let reqb2n = v(reqb2)/v(vdda)
wrdata blank.txt cmpa1 arma1 reqa1n cmpb1 armb1 reqb1n cmpa2 arma2 reqa2n cmpb2 armb2 reqb2n
.endc
.end
