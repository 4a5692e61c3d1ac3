* trip point of comparator A on the turn-off edge of the ramp that starts at 2 us, as VA - VRECT, VHV at 2.4 V
.control
let vin = v(va) - v(vhv)
meas tran t_trip when v(outa)=1.2 fall=1 from=2u
meas tran vos_v find vin at=t_trip
let vos_mv = vos_v * 1000
print vos_mv
.endc
