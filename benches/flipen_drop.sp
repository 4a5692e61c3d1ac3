flipen_drop: FLIP_EN falls between a request and the first gated clock edge

.include $ROOT/flow/mf_seq_cosim.spice

* A conducts from the start and its current crosses zero `lead` later, at 110 kHz, fast speed.
* At typ the request then comes about 8 ns before a clock edge, and FLIP_EN falls a few hundred
* ps after the request, between it and the first gated edge.
.param freq=110k cp=80p rload=125k cload=680p vr0=2.4 lead=0.1032u tmax=5n
.param ipk={2*3.14159265*freq*cp}
.param phase={180 - 360*freq*lead}
.csparam tmax={tmax}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vclk clk_src 0 sin({vdd/2} {vdd/2} 40meg 0 0 0)
Rclk clk_src clk 50
Vrstn rstn_src 0 pwl(0 0 100n 0 101n {vdd})
Rrstn rstn_src rstn 10k
Rspeed vdda speed 10k
Rtrim vdda trim3 10k

Xbias vdda 0 ibc ibr mf_bias
Xcmp va vb vrect vdda 0 ibc 0 0 0 trim3 0 0 0 trim3 outa outb mf_cmp
Xrect va vb vrect vrect vdda 0 ibr outa outb done rstn flip_en reqa reqb mf_rect
Xseq clk rstn speed flip_en reqa reqb done ctrl0 ctrl1 ctrl2 ctrl3 ctrl4 ctrl5 ctrl6 ctrl7 ctrl8 ctrl9
+ ctrl10 vddd 0 mf_seq
Xdrv ctrl10 vdda vrect 0 line10 line10b mf_lsdrv
Cline line10 0 60f
Clineb line10b 0 60f

Ipiezo vb va sin(0 {ipk} {freq} 0 0 {phase})
Cpiezo va vb {cp}
Rload vrect 0 {rload}
Cload vrect 0 {cload}

* A kit flop clocked by the first request drops FLIP_EN a few hundred ps later and holds it low.
XREQ anyreq reqa reqb vdda 0 sg13g2_or2_1
XHOLD held anyreq vdda rstn vdda 0 sg13g2_dfrbpq_1
XDROP flip_en_src held vdda 0 sg13g2_inv_1
Rflip_en flip_en_src flip_en 1k

.ic v(vrect)={vr0} v(va)={vr0 + 0.05} v(vb)=0

* see rect_blank for trtol and chgtol
.options rshunt=1e12 klu trtol=1 chgtol=1e-16

.control
set num_threads=1
save v(vdda) v(vddd) v(vrect) v(reqa) v(reqb) v(flip_en) v(clk) v(done) v(xrect.run)
+ v(xrect.gpa) v(xrect.gpb) v(xrect.a) v(xrect.b)
tran 1n 1.8u 0 $&tmax
let reqan = v(reqa)/v(vdda)
let reqbn = v(reqb)/v(vdda)
let flip_enn = v(flip_en)/v(vdda)
let clkn = v(clk)/v(vddd)
let donen = v(done)/v(vddd)
let runn = v(xrect.run)/v(vrect)
let gpa = v(xrect.gpa)/v(vrect)
let gpb = v(xrect.gpb)/v(vrect)
let cmpa = v(xrect.a)/v(vdda)
let cmpb = v(xrect.b)/v(vdda)
wrdata flipen.txt reqan reqbn flip_enn clkn donen runn gpa gpb cmpa cmpb
.endc
.end
