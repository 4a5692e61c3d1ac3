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

.control
set num_threads=1
setplot const

* Each case runs twice. The long run holds every phase for 600 ns and gives the
* settled value that the normal run is judged against, from the same start.
* Loop variables live in the const plot because every run opens a plot of its own.
compose rects values 1.8 2.2
compose normal values 6 4
let sample = 0.5n
let ends = unitvec(2*14*9)
let settled = unitvec(2*14*9)
let etas = unitvec(4)
let eflip = unitvec(4)
let idle = unitvec(4)
let wellmin = 1
let startbad = 0
let c = 0
let run = 0
let vr = 0
let un = 0
let stepv = 0
let tav = 0
let tbv = 0
let tendv = 0
let f = 0
let k = 0
let t0 = 0
let idx = 0
let j = 0
let i0 = 0
let i1 = 0

while c < 2
  let const.vr = rects[c]
  let const.run = 0
  while run < 2
    let const.un = normal[c]
    if run = 1
      let const.un = 24
    end
    alterparam vrect = $&vr
    alterparam units = $&un
    reset
    let const.stepv = (un + 1)*25n
    let const.tav = 400n
    let const.tbv = tav + 7*stepv + 1200n
    let const.tendv = tbv + 7*stepv + 350n
    tran 0.5n $&tendv 0 2n
    if abs(v(va)[0] - vr) > 0.01*vr
      let const.startbad = 1
    end

    * wells against the higher terminal of their own switch
    let wv = vector(6)
    let wv[0] = vecmin(v(xarr.xs2.well) - (v(va) + v(xarr.p4) + abs(v(va) - v(xarr.p4)))/2)
    let wv[1] = vecmin(v(xarr.xs3.well) - (v(vb) + v(xarr.p4) + abs(v(vb) - v(xarr.p4)))/2)
    let wv[2] = vecmin(v(xarr.xs4.well) - (v(va) + v(xarr.p2) + abs(v(va) - v(xarr.p2)))/2)
    let wv[3] = vecmin(v(xarr.xs5.well) - (v(vb) + v(xarr.p2) + abs(v(vb) - v(xarr.p2)))/2)
    let wv[4] = vecmin(v(xarr.xs10b.well) - (v(xarr.p1) + v(xarr.p2) + abs(v(xarr.p1) - v(xarr.p2)))/2)
    let wv[5] = vecmin(v(xarr.xs10c.well) - (v(xarr.p1) + v(xarr.m4) + abs(v(xarr.p1) - v(xarr.m4)))/2)
    if vecmin(wv) < wellmin
      let const.wellmin = vecmin(wv)
    end

    let qhv = integ(-i(vhv))
    let ihv = -i(vhv)
    let iddd = -i(vdd)
    linearize v(va) v(vb) v(xarr.p1) v(xarr.p2) v(xarr.p3) v(xarr.p4) v(xarr.m1) v(xarr.m2) v(xarr.m4) qhv ihv iddd

    * every node just after its phase has opened and before the next one closes
    let const.f = 0
    while f < 2
      let const.t0 = tav + f*(tbv - tav)
      let const.k = 1
      while k < 8
        let const.idx = floor((t0 + k*stepv - 2n)/sample + 0.5)
        let const.j = (c*14 + f*7 + k - 1)*9
        foreach node va vb xarr.p1 xarr.p2 xarr.p3 xarr.p4 xarr.m1 xarr.m2 xarr.m4
          if run = 0
            let const.ends[j] = v($node)[idx]
          else
            let const.settled[j] = v($node)[idx]
          end
          let const.j = j + 1
        end
        let const.k = k + 1
      end
      if run = 0
        let const.idx = floor((t0 + 7*stepv - 2n)/sample + 0.5)
        let const.etas[2*c + f] = abs(v(va)[idx] - v(vb)[idx])/vr
        let const.i0 = floor((t0 - 10n)/sample + 0.5)
        let const.i1 = floor((t0 + 7*stepv + 40n)/sample + 0.5)
        let const.eflip[2*c + f] = (qhv[i1] - qhv[i0])*vr
      end
      let const.f = f + 1
    end

    if run = 0
      let const.i0 = floor((tendv - 150n)/sample + 0.5)
      let const.i1 = length(qhv) - 1
      let const.idle[2*c] = mean(ihv[i0,i1])
      let const.idle[2*c + 1] = mean(iddd[i0,i1])
    end
    let const.run = run + 1
  end
  let const.c = c + 1
end

setplot const
let err = abs(ends - settled)
let err_18_pct = 100*vecmax(err[0,125])/rects[0]
let err_22_pct = 100*vecmax(err[126,251])/rects[1]
let err_max_pct = err_18_pct
if err_22_pct > err_18_pct
  let err_max_pct = err_22_pct
end
if startbad > 0
  echo operating point lost the initial conditions
  let err_max_pct = 100
end
let eta_f = vecmin(etas)
let well_margin_min_mv = 1000*wellmin
let e_flip_pj = 1e12*(eflip[2] + eflip[3])/2
let e_flip_18_pj = 1e12*(eflip[0] + eflip[1])/2
let cflip_pf = e_flip_pj/(rects[1]*rects[1])
let ihv_idle_na = 1e9*idle[2]
let iddd_idle_na = 1e9*idle[3]

print err_max_pct
print err_18_pct
print err_22_pct
print eta_f
print well_margin_min_mv
print e_flip_pj
print e_flip_18_pj
print cflip_pf
print ihv_idle_na
print iddd_idle_na
.endc
.end
