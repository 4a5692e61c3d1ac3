* whole-circuit testbench body, shared by fcr_110k and fcr_80k

* operating point from charge balance, with eta0 as the effective flip efficiency that also
* takes up the overhead drawn from VRECT (0.60 gives the 2.36 V that fcr_110k settles to at typ)
.param cp=80p rload=125k cload=680p voc=1 eta0=0.60
.param ipk={2*3.14159265*freq*cp*voc}
.param vr0={4*freq*cp*rload*voc/(1+2*freq*cp*rload*(1-eta0))}
.csparam freq={freq}
.csparam rload={rload}
.csparam cycles={cycles}

* transducer: current into VA in parallel with Cp
Ipiezo vb va sin(0 {ipk} {freq} 0 0 0)
Cpiezo va vb {cp}

* load and the VHV strap, metered
Rload vrect 0 {rload}
Cload vrect 0 {cload}
Vhv_meter vrect vhv 0
Iextra vhv 0 {extra_ua*1u}

* 1.2 V supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2

* 40 MHz bench clock: a sine from 50 ohm, squared by the sequencer's kit input buffer
Vclk clk_src 0 sin({vdd/2} {vdd/2} 40meg 0 0 0)
Rclk clk_src clk 50

* static pins through 10 kOhm
Vrstn rstn_src 0 pwl(0 0 100n 0 101n {vdd})
Rrstn rstn_src rstn 10k
Rflip_en vdda flip_en 10k
Rspeed speed_src speed 10k
Vspeed speed_src 0 {speed*vdd}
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

* start just after a B-flip
.include benches/fcr_start.inc

* rshunt gives the floating flying-capacitor plates and bootstrap nodes a DC path (2.5 pA at most)
.options rshunt=1e12 klu

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the whole circuit, which quadruples the steps of the clock buffer
set xtrtol=7
save v(vrect) v(va) v(vb) v(vdda) i(vdda) i(vhv_meter) v(xdut.done) v(xdut.reqa) v(xdut.reqb)
let period = 1/freq
let t_stop = cycles*period
tran 2n $&t_stop 0 10n

.endc

.include benches/fcr_measure.inc
