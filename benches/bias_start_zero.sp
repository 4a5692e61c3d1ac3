bias_start_zero: mf_bias released from the zero-current state with VDDA already up

VDD vdd 0 {vdd}
RSRC vdd vdda 100
CDEC vdda 0 2p

* next stages: mf_cmp and mf_rect mirror diodes on a 2.4 V rail, metered apart
VH1 vh1 0 2.4
VH2 vh2 0 2.4
XD1 ib1 ib1 vh1 vh1 sg13_hv_pmos w=16u l=2u ng=4
XD2 ib2 ib2 vh2 vh2 sg13_hv_pmos w=4u l=2u ng=1

XBIAS vdda 0 ib1 ib2 mf_bias

* The operating point is solved with the core and the start-up sense node forced to the
* zero-current state, and the transient releases them at t = 0. KICK starts low as after
* a dip that killed the core faster than the sense node could follow.
.ic v(xbias.n1)=0 v(xbias.nr)=0 v(xbias.n2x)={vdd} v(xbias.kick)=0

.save i(vh1) i(vh2) i(vdd) v(vdda) v(xbias.kick) v(xbias.n1)
.tran 10n 40u 0 10n

.control
run

let ibias1 = -i(vh1)
let ibias2 = -i(vh2)
meas tran ib1_start find ibias1 at=0
meas tran ib1_end avg ibias1 from=36u to=40u
meas tran ib2_end avg ibias2 from=36u to=40u
let power = -v(vdda) * i(vdd)
meas tran p_end avg power from=36u to=40u
meas tran kick_end avg v(xbias.kick) from=36u to=40u

if ib1_end < 20n
  echo "bias_start_zero: IBIAS1 stayed below 20 nA, the core did not start"
else
  let error = abs(ibias1 / ib1_end - 1)
  meas tran t_band when error=0.1 cross=LAST
  let t_start_us = t_band * 1e6
  print t_start_us
end

let ibias1_start_na = ib1_start * 1e9
let ibias1_na = ib1_end * 1e9
let ibias2_na = ib2_end * 1e9
let p_uw = p_end * 1e6
let kick_mv = kick_end * 1e3
print ibias1_start_na ibias1_na ibias2_na p_uw kick_mv
.endc

.end
