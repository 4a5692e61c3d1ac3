boot_switch: one bootstrapped array switch closed and opened through an mf_lsdrv channel, VHV at the highest over-voltage trip

.param vhv=3.15
.param ahigh={0.75*vhv} blow={0.5*vhv}

* supplies
Vhv vhv 0 {vhv}
Vdd vddd 0 {vdd}

* sequencer line, 1.2 V logic through 1 kOhm, closed for six units of 25 ns
Vctl ctl 0 pulse(0 {vdd} 100n 2n 2n 150n 1)
Rctl ctl c 1k
Xdrv c vddd vhv 0 on onb mf_lsdrv
Cwon on 0 15f
Cwonb onb 0 15f

* Node A sits on the capacitor stack (C1 to C4 in parallel) at the 3u level and node B on
* the transducer capacitance one level lower, as when XS3 lifts VB in a B-flip. B starts
* below A, so the gate rises against the lower terminal.
CA a 0 1.44n
CB b 0 80p
.include ip/mf_array.spice
Xsw a b on onb vhv 0 mf_array_boot wn=60u ng=12 cw=23u

.ic v(a)={ahigh} v(b)={blow}

* every node that a device of Xsw or Xdrv touches, from soa.py --saves
.save v(a) v(b) v(c) v(on) v(onb) v(vddd) v(vhv) v(xdrv.a) v(xdrv.b) v(xdrv.inb)
.save v(xdrv.x1) v(xdrv.x2) v(xsw.bot) v(xsw.g) v(xsw.late) v(xsw.top) v(xsw.well) v(xsw.x) v(xsw.y)

.options method=gear reltol=1e-4
.tran 0.1n 500n 0 0.5n

.control
run
write soa.raw

meas tran b_end find v(b) at=240n
meas tran a_end find v(a) at=240n
meas tran vhv_dc find v(vhv) at=0
let settle_err_pct = 100 * abs(a_end - b_end) / vhv_dc
meas tran g_max max v(xsw.g)
meas tran g_open find v(xsw.g) at=480n
print settle_err_pct
print g_max
print g_open
.endc

.end
