array_phase: mf_array through eleven mf_lsdrv channels, an A-flip then a B-flip

.param vrect=1.8 units=6
.param on={units*25n} step={on+25n}
.param ta=400n tb={ta+7*step+1200n}
.param u0={0.2358*vrect}

* supplies
Vhv vhv 0 {vrect}
Vdd vddd 0 {vdd}
Vpass rect 0 {vrect}

* transducer capacitance and the rectifier's cross-coupled NMOS
Cp va vb 80p
XRA va vb 0 0 sg13_hv_nmos w=10u l=0.6u ng=2
XRB vb va 0 0 sg13_hv_nmos w=10u l=0.6u ng=2

* Between the flips the transducer current (55.3 uA) lifts VB from about 0.7 VRECT
* back to VRECT, and the pass device stand-in takes over the last few millivolts.
.param tlift={ta+7*step+50n} tcharge={80p*0.3*vrect/55.3u}
.model pass sw(vt=0.6 vh=0.1 ron=1k roff=1e10)
Itr va vb pwl(0 0 {tlift} 0 {tlift+2n} 55.3u {tlift+tcharge} 55.3u {tlift+tcharge+2n} 0)
Vpb pb 0 pulse(0 1.2 {tlift+tcharge} 1n 1n {tb-tlift-tcharge-50n} 1)
Spb vb rect pb 0 pass

* sequencer lines, 1.2 V logic through 1 kOhm, phase k of a flip at t0 + (k - 1)*step
.param sa1={ta}        sa2={ta+step}   sa3={ta+2*step} sa4={ta+3*step}
.param sa5={ta+4*step} sa6={ta+5*step} sa7={ta+6*step}
.param sb1={tb}        sb2={tb+step}   sb3={tb+2*step} sb4={tb+3*step}
.param sb5={tb+4*step} sb6={tb+5*step} sb7={tb+6*step}
.param flips={tb-ta} once=1

Vc0a c0x 0 pulse(0 {vdd} {sa4} 2n 2n {3*step+on} {once})
Vc0b s0 c0x pulse(0 {vdd} {sb1} 2n 2n {3*step+on} {once})
Vc1a c1x 0 pulse(0 {vdd} {sa1} 2n 2n {3*step+on} {once})
Vc1b s1 c1x pulse(0 {vdd} {sb4} 2n 2n {3*step+on} {once})
Vc2a c2x 0 pulse(0 {vdd} {sa1} 2n 2n {2*step+on} {once})
Vc2b s2 c2x pulse(0 {vdd} {sb5} 2n 2n {2*step+on} {once})
Vc3a c3x 0 pulse(0 {vdd} {sa5} 2n 2n {2*step+on} {once})
Vc3b s3 c3x pulse(0 {vdd} {sb1} 2n 2n {2*step+on} {once})
Vc4a c4x 0 pulse(0 {vdd} {sa2} 2n 2n {step+on} {once})
Vc4b s4 c4x pulse(0 {vdd} {sb5} 2n 2n {step+on} {once})
Vc5a c5x 0 pulse(0 {vdd} {sa5} 2n 2n {step+on} {once})
Vc5b s5 c5x pulse(0 {vdd} {sb2} 2n 2n {step+on} {once})
Vc6 s6 0 pulse(0 {vdd} {sa2} 2n 2n {4*step+on} {flips})
Vc7 s7 0 pulse(0 {vdd} {sa3} 2n 2n {2*step+on} {flips})
Vc8a c8x 0 pulse(0 {vdd} {sa2} 2n 2n {on} {flips})
Vc8b s8 c8x pulse(0 {vdd} {sa6} 2n 2n {on} {flips})
Vc9a c9x 0 pulse(0 {vdd} {sa1} 2n 2n {step+on} {flips})
Vc9b s9 c9x pulse(0 {vdd} {sa6} 2n 2n {step+on} {flips})
Vc10a c10x 0 pulse(0 {vdd} {sa1} 2n 2n {on} {flips})
Vc10b s10 c10x pulse(0 {vdd} {sa7} 2n 2n {on} {flips})

R0 s0 c0 1k
R1 s1 c1 1k
R2 s2 c2 1k
R3 s3 c3 1k
R4 s4 c4 1k
R5 s5 c5 1k
R6 s6 c6 1k
R7 s7 c7 1k
R8 s8 c8 1k
R9 s9 c9 1k
R10 s10 c10 1k

* drivers
Xd0 c0 vddd vhv 0 l0 l0b mf_lsdrv
Xd1 c1 vddd vhv 0 l1 l1b mf_lsdrv
Xd2 c2 vddd vhv 0 l2 l2b mf_lsdrv
Xd3 c3 vddd vhv 0 l3 l3b mf_lsdrv
Xd4 c4 vddd vhv 0 l4 l4b mf_lsdrv
Xd5 c5 vddd vhv 0 l5 l5b mf_lsdrv
Xd6 c6 vddd vhv 0 l6 l6b mf_lsdrv
Xd7 c7 vddd vhv 0 l7 l7b mf_lsdrv
Xd8 c8 vddd vhv 0 l8 l8b mf_lsdrv
Xd9 c9 vddd vhv 0 l9 l9b mf_lsdrv
Xd10 c10 vddd vhv 0 l10 l10b mf_lsdrv

Xarr va vb vhv 0 l0 l0b l1 l1b l2 l2b l3 l3b l4 l4b l5 l5b l6 l6b l7 l7b l8 l8b l9 l9b l10 l10b mf_array

* steady state left by the previous B-flip, stack in S3
.ic v(va)={vrect} v(vb)=0
.ic v(xarr.p3)={u0} v(xarr.m1)={u0} v(xarr.m2)={u0}
.ic v(xarr.p1)={2*u0} v(xarr.p2)={2*u0} v(xarr.m4)={2*u0} v(xarr.p4)={3*u0}

* Wells start at their higher terminal. Without these the operating point fails
* at slow_cold and the run would start from an empty array.
.ic v(xarr.xs2.well)={vrect} v(xarr.xs3.well)={3*u0} v(xarr.xs4.well)={vrect}
.ic v(xarr.xs5.well)={2*u0} v(xarr.xs10b.well)={2*u0} v(xarr.xs10c.well)={2*u0}

.options method=gear reltol=1e-4
.save v(va) v(vb) v(xarr.p1) v(xarr.p2) v(xarr.p3) v(xarr.p4) v(xarr.m1) v(xarr.m2) v(xarr.m4)
.save i(vhv) i(vdd)
.save v(xarr.xs2.well) v(xarr.xs3.well) v(xarr.xs4.well) v(xarr.xs5.well) v(xarr.xs10b.well) v(xarr.xs10c.well)

.include benches/phase_settle.inc
.end
