* trip points of comparator A at codes 8, 0 and 15, bracketed first and timed on a window at 1 mV/us
.control
set num_threads=1
save v(va) v(vhv) v(outa) v(vas)

* code 8, then the two end codes on the same mismatch draw
tran 5n 6.5u 0 20n
meas tran t_mid_coarse when v(outa)=1.2 fall=1 from=0.5u
meas tran vas_mid find v(vas) at=t_mid_coarse
let top = vas_mid + 8m
let bottom = vas_mid - 3m
set top = "$&top"
set bottom = "$&bottom"
reset
alter @vas[pwl] = [ 0 2.48 0.5e-6 2.48 1e-6 $top 2e-6 $top 13e-6 $bottom 13.5e-6 $bottom ]
tran 5n 13.5u 0 10n
meas tran t_mid when v(outa)=1.2 fall=1 from=2u
meas tran v_mid find v(va) at=t_mid
meas tran r_mid find v(vhv) at=t_mid
let d_mid = v_mid - r_mid
set d_mid = "$&d_mid"

alterparam code=0
reset
tran 5n 6.5u 0 20n
meas tran t_low_coarse when v(outa)=1.2 fall=1 from=0.5u
meas tran vas_low find v(vas) at=t_low_coarse
let top = vas_low + 8m
let bottom = vas_low - 3m
set top = "$&top"
set bottom = "$&bottom"
reset
alter @vas[pwl] = [ 0 2.48 0.5e-6 2.48 1e-6 $top 2e-6 $top 13e-6 $bottom 13.5e-6 $bottom ]
tran 5n 13.5u 0 10n
meas tran t_low when v(outa)=1.2 fall=1 from=2u
meas tran v_low find v(va) at=t_low
meas tran r_low find v(vhv) at=t_low
let d_low = v_low - r_low
set d_low = "$&d_low"

alterparam code=15
reset
tran 5n 6.5u 0 20n
meas tran t_high_coarse when v(outa)=1.2 fall=1 from=0.5u
meas tran vas_high find v(vas) at=t_high_coarse
let top = vas_high + 8m
let bottom = vas_high - 3m
set top = "$&top"
set bottom = "$&bottom"
reset
alter @vas[pwl] = [ 0 2.48 0.5e-6 2.48 1e-6 $top 2e-6 $top 13e-6 $bottom 13.5e-6 $bottom ]
tran 5n 13.5u 0 10n
meas tran t_high when v(outa)=1.2 fall=1 from=2u
meas tran v_high find v(va) at=t_high
meas tran r_high find v(vhv) at=t_high
let d_high = v_high - r_high
set d_high = "$&d_high"

.endc
