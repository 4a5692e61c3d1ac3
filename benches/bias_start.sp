bias_start: mf_bias start-up from a 10 us VDDA ramp, loaded by the next stages' PMOS mirrors

* VDDA ramp from 0 V, 100 Ohm source with its decoupling
VRAMP vramp 0 pwl(0 0 10u {vdd})
RSRC vramp vdda 100
CDEC vdda 0 2p

* Next stages: mf_cmp and mf_rect mirror diodes on a 2.4 V rail, metered apart
VH1 vh1 0 2.4
VH2 vh2 0 2.4
XD1 ib1 ib1 vh1 vh1 sg13_hv_pmos w=16u l=2u ng=4
XD2 ib2 ib2 vh2 vh2 sg13_hv_pmos w=4u l=2u ng=1

XBIAS vdda 0 ib1 ib2 mf_bias

.save i(vh1) i(vh2) i(vramp) v(vdda) v(xbias.kick)
.tran 20n 40u

.control
run

let ibias1 = -i(vh1)
let ibias2 = -i(vh2)
meas tran ib1_end avg ibias1 from=36u to=40u
meas tran ib2_end avg ibias2 from=36u to=40u
let power = -v(vdda) * i(vramp)
meas tran p_end avg power from=36u to=40u
meas tran kick_end avg v(xbias.kick) from=36u to=40u

* Start: the last time IBIAS1 leaves the 10 % band around its final value
let error = abs(ibias1 / ib1_end - 1)
meas tran t_band when error=0.1 cross=LAST

let t_start_us = t_band * 1e6
let ibias1_na = ib1_end * 1e9
let ibias2_na = ib2_end * 1e9
let p_uw = p_end * 1e6
let kick_mv = kick_end * 1e3
print t_start_us ibias1_na ibias2_na p_uw kick_mv
.endc

.end
