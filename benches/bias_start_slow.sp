bias_start_slow: mf_bias start-up from a 1 ms VDDA ramp, loaded by the next stages' PMOS mirrors

* VDDA ramp from 0 V, 100 Ohm source with its decoupling
VRAMP vramp 0 pwl(0 0 1m {vdd})
RSRC vramp vdda 100
CDEC vdda 0 2p

* next stages: mf_cmp and mf_rect mirror diodes on a 2.4 V rail, metered apart
VH1 vh1 0 2.4
VH2 vh2 0 2.4
XD1 ib1 ib1 vh1 vh1 sg13_hv_pmos w=16u l=2u ng=4
XD2 ib2 ib2 vh2 vh2 sg13_hv_pmos w=4u l=2u ng=1

XBIAS vdda 0 ib1 ib2 mf_bias

.save i(vh1) i(vh2) i(vramp) v(vdda) v(xbias.kick)
.tran 200n 1.04m 0 200n

.control
run

let ibias1 = -i(vh1)
let ibias2 = -i(vh2)
meas tran ib1_end avg ibias1 from=1.03m to=1.04m
meas tran ib2_end avg ibias2 from=1.03m to=1.04m
let power = -v(vdda) * i(vramp)
meas tran p_end avg power from=1.03m to=1.04m
meas tran kick_end avg v(xbias.kick) from=1.03m to=1.04m

* A core left at zero current would make the band below meaningless, so it prints no start time.
if ib1_end < 20n
  echo "bias_start_slow: IBIAS1 stayed below 20 nA, the core did not start"
else
  let error = abs(ibias1 / ib1_end - 1)
  meas tran t_band when error=0.1 cross=LAST
  let t_start_us = t_band * 1e6
  print t_start_us
end

let ibias1_na = ib1_end * 1e9
let ibias2_na = ib2_end * 1e9
let p_uw = p_end * 1e6
let kick_mv = kick_end * 1e3
print ibias1_na ibias2_na p_uw kick_mv
.endc

.end
