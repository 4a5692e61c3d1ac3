rect_soa: the rectifier block through a latch cycle and a forced conduction, VRECT from a bench supply at the over-voltage trip

* VRECT and VHV come from bench supplies through 10 Ohm each. With vhv at 0 VHV takes the
* VRECT supply's voltage, as when it is strapped to VRECT outside the IP. Above the trip the
* over-voltage detector keeps the latches from setting, so the level shifters are taken to
* their highest VHV with vhv set apart and VRECT below the trip (vrect=2.8 vhv=3.2).
.param vrect=3.1 vhv=0 tmax=5n
.param vhv_set={vhv > 0 ? vhv : vrect}
.param freq=110k cp=80p
.param ipk={2*3.14159265*freq*cp}
.csparam tmax={tmax}

* supplies and control pins
Vdda vdda 0 {vdd}
Vrect supply 0 {vrect}
Rrect supply vrect 10
Vhv hv_supply 0 {vhv_set}
Rhv hv_supply vhv 10
Rrstn vdda rstn 10k
Rflip_en vdda flip_en 10k
Rtrim vdda trim3 10k

* blocks, comparators at trim code 8
Xbias vdda 0 ibc ibr mf_bias
Xcmp va vb vrect vdda 0 ibc 0 0 0 trim3 0 0 0 trim3 outa outb mf_cmp
Xrect va vb vrect vhv vdda 0 ibr outa outb done rstn flip_en reqa reqb mf_rect

* Transducer, 2 V peak to peak open circuit. VA starts 0.3 V below VRECT with the current
* at its peak, so A conducts up to the zero crossing a quarter period in.
Ipiezo vb va sin(0 {ipk} {freq} 0 0 90)
Cpiezo va vb {cp}

* DONE follows a request by about 1 us, as a pulse of about 70 ns from a kit flop that
* clears itself through Rwidth and Cwidth
XOR req reqa reqb vdda 0 sg13g2_or2_1
Rdelay req reqd 1.5meg
Cdelay reqd 0 1p
XCLK done_clk reqd vdda 0 sg13g2_buf_1
XDONE done_src done_clk vdda clear_n vdda 0 sg13g2_dfrbpq_1
Rwidth done_src wide 100k
Cwidth wide 0 1p
XWIDTH clear_n wide vdda 0 sg13g2_inv_1
Rdone done_src done 10k

* Latches start cleared. The idle timer starts at its end, so below the trip it fires at once
* and forces A, which toggles the FA up-shift before the latch cycle.
.ic v(vrect)={vrect} v(vhv)={vhv_set} v(va)={vrect - 0.3} v(vb)=0 v(xrect.xtime.t)=0.6
+ v(xrect.arma)=0 v(xrect.armab)={vdd} v(xrect.qa)=0 v(xrect.qab)={vdd}
+ v(xrect.armb)=0 v(xrect.armbb)={vdd} v(xrect.qb)=0 v(xrect.qbb)={vdd}
+ v(xrect.fa)=0 v(xrect.fab)={vdd} v(xrect.fb)=0 v(xrect.fbb)={vdd}

* see rect_blank for trtol and chgtol
.options rshunt=1e12 klu trtol=1 chgtol=1e-16

* every node that a device of Xrect touches, from soa.py --saves
.save v(done) v(flip_en) v(ibr) v(outa) v(outb) v(reqa) v(reqb) v(rstn)
.save v(va) v(vb) v(vdda) v(vhv) v(vrect) v(xrect.a) v(xrect.ad) v(xrect.an)
.save v(xrect.arma) v(xrect.armab) v(xrect.armb) v(xrect.armbb) v(xrect.b) v(xrect.bd) v(xrect.bn) v(xrect.clr)
.save v(xrect.clrn) v(xrect.enn) v(xrect.fa) v(xrect.fab) v(xrect.fah) v(xrect.fan) v(xrect.fb) v(xrect.fbb)
.save v(xrect.fbh) v(xrect.fbn) v(xrect.force) v(xrect.forcen) v(xrect.gpa) v(xrect.gpb) v(xrect.gsa) v(xrect.gsb)
.save v(xrect.gua) v(xrect.gub) v(xrect.han) v(xrect.hbn) v(xrect.higha) v(xrect.highb) v(xrect.idle) v(xrect.lsn)
.save v(xrect.nwa) v(xrect.nwb) v(xrect.ov) v(xrect.ovn) v(xrect.pexp) v(xrect.pexpn) v(xrect.qa) v(xrect.qab)
.save v(xrect.qb) v(xrect.qbb) v(xrect.quiet) v(xrect.rstf) v(xrect.rstnn) v(xrect.run) v(xrect.runl) v(xrect.seta)
.save v(xrect.setarma) v(xrect.setarmb) v(xrect.setb) v(xrect.setfa) v(xrect.setfb) v(xrect.stopfn) v(xrect.stopl) v(xrect.texpn)
.save v(xrect.trst) v(xrect.xara.p1) v(xrect.xara.p2) v(xrect.xarab.p1) v(xrect.xarb.p1) v(xrect.xarb.p2) v(xrect.xarbb.p1) v(xrect.xbka.m)
.save v(xrect.xbka.n) v(xrect.xbkb.m) v(xrect.xbkb.n) v(xrect.xbl.p1) v(xrect.xcln.p1) v(xrect.xen.n1) v(xrect.xen.n2) v(xrect.xfa.p1)
.save v(xrect.xfab.p1) v(xrect.xfal) v(xrect.xfar) v(xrect.xfb.p1) v(xrect.xfbb.p1) v(xrect.xfbl) v(xrect.xfbr) v(xrect.xfn.p1)
.save v(xrect.xga) v(xrect.xgb) v(xrect.xidle.p1) v(xrect.xidle.p2) v(xrect.xl) v(xrect.xovd.hy) v(xrect.xovd.sn) v(xrect.xovd.sp)
.save v(xrect.xovd.v1) v(xrect.xovd.v2) v(xrect.xptime.t) v(xrect.xqa.p1) v(xrect.xqab.p1) v(xrect.xqb.p1) v(xrect.xqbb.p1) v(xrect.xquiet.p1)
.save v(xrect.xquiet.p2) v(xrect.xr) v(xrect.xrstf.n1) v(xrect.xsa.p1) v(xrect.xsa.p2) v(xrect.xsaa.p1) v(xrect.xsab.p1) v(xrect.xsb.p1)
.save v(xrect.xsb.p2) v(xrect.xsfa.p1) v(xrect.xsfa.p2) v(xrect.xsfb.p1) v(xrect.xsfb.p2) v(xrect.xstopf.p1) v(xrect.xstopf.p2) v(xrect.xtime.t)
.save v(xrect.xtrs.n1)

.control
set num_threads=1
tran 1n 5u 0 $&tmax
write soa.raw
.endc

.end
