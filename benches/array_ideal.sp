array_ideal: flip phase table with ideal switches and plain capacitors

.param vrect=2.4 hi={vdd} edge=1n
.param on=100n step=125n first=200n cycle=1.2u pair=2.4u

* phase k closes at first + (k - 1)*step and opens on later
.param s1={first}          e1={first+on}
.param s2={first+step}     e2={first+step+on}
.param s3={first+2*step}   e3={first+2*step+on}
.param s4={first+3*step}   e4={first+3*step+on}
.param s5={first+4*step}   e5={first+4*step+on}
.param s6={first+5*step}   e6={first+5*step+on}
.param s7={first+6*step}   e7={first+6*step+on}

.model sw sw(vt={hi/2} vh=0.1 ron=1 roff=1e9)

* transducer capacitance and storage node
Cp va vb 80p
Vrect rect 0 {vrect}

* pass devices, A before A-flips and B before B-flips
Vpa pa 0 pulse(0 {hi} 25n {edge} {edge} 150n {pair})
Vpb pb 0 pulse(0 {hi} {cycle+25n} {edge} {edge} 150n {pair})
Spa1 va rect pa 0 sw
Spa2 vb 0 pa 0 sw
Spb1 vb rect pb 0 sw
Spb2 va 0 pb 0 sw

* cross-coupled NMOS of the rectifier hold the low terminal
.model swx sw(vt=0.5 vh=0.05 ron=100 roff=1e9)
Sxa va 0 vb 0 swx
Sxb vb 0 va 0 swx

* flying capacitors
C1 p1 m1 240p
C2 p2 m2 240p
C3 p3 0 480p
C4 p4 m4 480p

* Junction loads hold each node through the gaps, where some capacitors float whole.
Cjva va 0 20f
Cjvb vb 0 20f
Cj1 p1 0 20f
Cj2 p2 0 20f
Cj3 p3 0 20f
Cj4 p4 0 20f
Cjm1 m1 0 20f
Cjm2 m2 0 20f
Cjm4 m4 0 20f

* switch lines: A-flip in even cycles, B-flip in odd ones
Vl0a l0x 0 pulse(0 {hi} {s4} {edge} {edge} {e7-s4} {pair})
Vl0b l0 l0x pulse(0 {hi} {cycle+s1} {edge} {edge} {e4-s1} {pair})
Vl1a l1x 0 pulse(0 {hi} {s1} {edge} {edge} {e4-s1} {pair})
Vl1b l1 l1x pulse(0 {hi} {cycle+s4} {edge} {edge} {e7-s4} {pair})
Vl2a l2x 0 pulse(0 {hi} {s1} {edge} {edge} {e3-s1} {pair})
Vl2b l2 l2x pulse(0 {hi} {cycle+s5} {edge} {edge} {e7-s5} {pair})
Vl3a l3x 0 pulse(0 {hi} {s5} {edge} {edge} {e7-s5} {pair})
Vl3b l3 l3x pulse(0 {hi} {cycle+s1} {edge} {edge} {e3-s1} {pair})
Vl4a l4x 0 pulse(0 {hi} {s2} {edge} {edge} {e3-s2} {pair})
Vl4b l4 l4x pulse(0 {hi} {cycle+s5} {edge} {edge} {e6-s5} {pair})
Vl5a l5x 0 pulse(0 {hi} {s5} {edge} {edge} {e6-s5} {pair})
Vl5b l5 l5x pulse(0 {hi} {cycle+s2} {edge} {edge} {e3-s2} {pair})
Vl6 l6 0 pulse(0 {hi} {s2} {edge} {edge} {e6-s2} {cycle})
Vl7 l7 0 pulse(0 {hi} {s3} {edge} {edge} {e5-s3} {cycle})
Vl8a l8x 0 pulse(0 {hi} {s2} {edge} {edge} {on} {cycle})
Vl8b l8 l8x pulse(0 {hi} {s6} {edge} {edge} {on} {cycle})
Vl9a l9x 0 pulse(0 {hi} {s1} {edge} {edge} {e2-s1} {cycle})
Vl9b l9 l9x pulse(0 {hi} {s6} {edge} {edge} {e7-s6} {cycle})
Vl10a l10x 0 pulse(0 {hi} {s1} {edge} {edge} {on} {cycle})
Vl10b l10 l10x pulse(0 {hi} {s7} {edge} {edge} {on} {cycle})

* the 17 switches
S0 va 0 l0 0 sw
S1 vb 0 l1 0 sw
S2 va p4 l2 0 sw
S3 vb p4 l3 0 sw
S4 va p2 l4 0 sw
S5 vb p2 l5 0 sw
S6 m1 0 l6 0 sw
S7a m2 0 l7 0 sw
S7b m4 0 l7 0 sw
S7c p1 p4 l7 0 sw
S7d p3 p4 l7 0 sw
S8a p1 p3 l8 0 sw
S8b p3 m4 l8 0 sw
S9 p3 m2 l9 0 sw
S10a p3 m1 l10 0 sw
S10b p1 p2 l10 0 sw
S10c p1 m4 l10 0 sw

.options method=gear reltol=1e-4
.ic v(va)=0 v(vb)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(m1)=0 v(m2)=0 v(m4)=0
.save v(rect) v(va) v(vb) v(p1) v(p2) v(p3) v(p4) v(m1) v(m2) v(m4)
.tran 1n 28.8u 0 2n uic

.control
set num_threads=1
run

* 24 flips, the last one a B-flip that leaves VA at the rebuilt voltage
let tlast = 23*1.2u + 200n + 6*125n + 100n + 20n
meas tran vr find v(va) at=tlast
meas tran vrect find v(rect) at=tlast
let eta_f = vr/vrect

* Nodes are judged over the last 15 ns of every on-time. While charge moves, the
* held terminal dips by the ideal switches' IR drop, which says nothing about the table.
let cyclepos = time - floor(time/1.2u)*1.2u - 200n
let phase = floor(cyclepos/125n)
let within = cyclepos - phase*125n
let settled = (cyclepos ge 0) and (phase lt 7) and (within gt 85n) and (within lt 100n)

let worst = 0
foreach node va vb p1 p2 p3 p4 m1 m2 m4
  let high = vecmax(v($node)*settled) - vrect
  let low = -vecmin(v($node)*settled)
  if high > worst
    let worst = high
  end
  if low > worst
    let worst = low
  end
end
let node_excursion_mv = worst*1000

print eta_f
print node_excursion_mv
.endc
.end
