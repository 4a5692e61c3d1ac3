* settling, flip efficiency, well margin, flip energy and idle currents of array_phase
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
let lost = 0
let found = 0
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

    * A failed read keeps the old value, so a missing vector or a short run
    * would otherwise leave a settled-looking zero error.
    let const.found = 0
    let const.found = time[length(time) - 1]
    if found < tendv - 1n
      let const.lost = 1
    end
    foreach node va vb xarr.p1 xarr.p2 xarr.p3 xarr.p4 xarr.m1 xarr.m2 xarr.m4 xarr.xs2.well xarr.xs3.well xarr.xs4.well xarr.xs5.well xarr.xs10b.well xarr.xs10c.well
      let const.found = 0
      let const.found = length(v($node))
      if found = 0
        let const.lost = 1
      end
    end
    foreach source vhv vdd
      let const.found = 0
      let const.found = length(i($source))
      if found = 0
        let const.lost = 1
      end
    end
    if lost > 0
      break
    end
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
  if lost > 0
    break
  end
  let const.c = c + 1
end

setplot const
if lost > 0
  echo "array_phase: a measured vector is missing or a run ended early, so no figures are printed"
else
  if startbad > 0
    echo "array_phase: the operating point lost the initial conditions, so no figures are printed"
  else
    let err = abs(ends - settled)
    let err_18_pct = 100*vecmax(err[0,125])/rects[0]
    let err_22_pct = 100*vecmax(err[126,251])/rects[1]
    let err_max_pct = err_18_pct
    if err_22_pct > err_18_pct
      let err_max_pct = err_22_pct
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
  end
end
.endc
