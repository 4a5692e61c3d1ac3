* whole-circuit testbench body, shared by the fcr decks

* Transducer and load. Each run starts `lead` before a zero crossing of the current that ends
* A's conduction, with A conducting and VB held at ground.
.param cp=80p rload=125k cload=680p voc=1
.param ipk={2*3.14159265359*freq*cp*voc}
.param lead=1u
.param phase={180 - 360*freq*lead}

* Operating point by the model's charge balance, VRECT/R + iovh = 2 f Cp (2 Voc - (1 - eta_a) VRECT),
* with the effective flip efficiency eta_a and the current iovh that VHV draws. The first guess is
* replaced by the figures of one probe flip at this corner before the measured run starts. We take
* eta_a from the probe rather than from the model's own, because the model's is a few per cent high
* and would start VRECT high enough to raise the averaged output power.
.param eta_a=0.63 iovh=2.5u
.param vr0={(4*freq*cp*voc - iovh)/(1/rload + 2*freq*cp*(1-eta_a))}

* flying capacitor voltages, each a third of the rebuilt level until the probe has measured them
.param cap1={0.7*vr0/3} cap2={0.7*vr0/3} cap3={0.7*vr0/3} cap4={0.7*vr0/3}

* terminals at the start, and the times at which RSTN and FLIP_EN fall and rise again (none by default)
.param va0={vr0} vb0=0
.param rstn_low=1 rstn_high=2 flip_en_low=1 flip_en_high=2

* Largest time step, halved by make step-check
.param maxstep=5n

.csparam freq={freq}
.csparam rload={rload}
.csparam cp={cp}
.csparam ipk={ipk}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam extra_ua={extra_ua}

* The run ends after `cycles` cycles. With extra_ua, one more cycle follows in which VHV feeds
* extra_ua more, a known answer for the overhead meter.
.param t_stop={(cycles + (extra_ua > 0 ? 1 : 0))/freq}
.csparam t_stop={t_stop}
.csparam maxstep={maxstep}
.csparam flip_time={speed > 0.5 ? 1.05u : 1.45u}

* transducer: current into VA in parallel with Cp
Ipiezo vb va sin(0 {ipk} {freq} 0 0 {phase})
Cpiezo va vb {cp}

* load and the VHV strap, metered
Rload vrect 0 {rload}
Cload vrect 0 {cload}
Vhv_meter vrect vhv 0
Iextra vhv 0 pwl(0 0 {cycles/freq} 0 {cycles/freq + 10n} {extra_ua*1u})

* 1.2 V supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2

* 40 MHz bench clock: a sine from 50 ohm, squared by the sequencer's kit input buffer
Vclk clk_src 0 sin({vdd/2} {vdd/2} 40meg 0 0 0)
Rclk clk_src clk 50

* control pins through 10 kOhm, RSTN released after 100 ns
Vrstn rstn_src 0 pwl(0 0 100n 0 101n {vdd} {rstn_low} {vdd} {rstn_low+1n} 0 {rstn_high} 0 {rstn_high+1n} {vdd})
Rrstn rstn_src rstn 10k
Vflip_en flip_en_src 0 pwl(0 {vdd} {flip_en_low} {vdd} {flip_en_low+1n} 0 {flip_en_high} 0 {flip_en_high+1n} {vdd})
Rflip_en flip_en_src flip_en 10k
Rspeed speed_src speed 10k
Vspeed speed_src 0 {speed*vdd}

* trim code 8 on both comparators
Rtrima3 vdda trima3 10k
Rtrimb3 vdda trimb3 10k
Rtrima2 trima2 0 10k
Rtrima1 trima1 0 10k
Rtrima0 trima0 0 10k
Rtrimb2 trimb2 0 10k
Rtrimb1 trimb1 0 10k
Rtrimb0 trimb0 0 10k

.include ip/mf_top.spice
Xdut va vb vrect vhv vdda vddd 0 clk rstn speed flip_en
+ trima0 trima1 trima2 trima3 trimb0 trimb1 trimb2 trimb3 mf_top

* Start state: VA at VRECT, VB at ground, and the flying capacitors stacked as the S3 arrangement
* leaves them at the end of a flip (C3 from ground, C1 and C2 on it, C4 on C1).
.ic v(vrect)={vr0} v(va)={va0} v(vb)={vb0}
.ic v(xdut.xarray.p3)={cap3} v(xdut.xarray.m1)={cap3} v(xdut.xarray.m2)={cap3}
.ic v(xdut.xarray.p1)={cap3+cap1} v(xdut.xarray.p2)={cap3+cap2} v(xdut.xarray.m4)={cap3+cap1}
.ic v(xdut.xarray.p4)={cap3+cap1+cap4}

* switch wells at the higher terminal of each switch
.ic v(xdut.xarray.xs2.well)={vr0} v(xdut.xarray.xs3.well)={cap3+cap1+cap4}
.ic v(xdut.xarray.xs4.well)={vr0} v(xdut.xarray.xs5.well)={cap3+cap2}
.ic v(xdut.xarray.xs10b.well)={cap3+cap2} v(xdut.xarray.xs10c.well)={cap3+cap1}

* rshunt gives the floating flying-capacitor plates and bootstrap nodes a DC path (2.5 pA at most).
* Gear integration, because with the trapezoidal rule latch A jumped to its set state inside one
* 0.5 ns step with no set input, as it armed. A charge tolerance of 0.1 fC, because a latch node holds
* a few fC and trtol 7 scales the tolerance, so with 1 fC the arm and request latches could both jump
* inside one step and the step was accepted.
.options rshunt=1e12 klu method=gear chgtol=1e-16
