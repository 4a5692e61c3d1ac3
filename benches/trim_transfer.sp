trim_transfer: trip point of comparator A at every trim code, for the datasheet

.include benches/cmp_trim_circuit.inc

* each code: a coarse ramp brackets the trip, then a 1 mV/us window times it, as in cmp_trim
.control
set num_threads=1
save v(va) v(vhv) v(outa) v(vas)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  alter @vas[pwl] = [ 0 2.48 0.5e-6 2.48 6.5e-6 2.36 ]
  reset
  tran 5n 6.5u 0 20n
  meas tran t_coarse when v(outa)=1.2 fall=1 from=0.5u
  meas tran vas_coarse find v(vas) at=t_coarse
  let top = vas_coarse + 8m
  let bottom = vas_coarse - 3m
  set top = "$&top"
  set bottom = "$&bottom"
  alter @vas[pwl] = [ 0 2.48 0.5e-6 2.48 1e-6 $top 2e-6 $top 13e-6 $bottom 13.5e-6 $bottom ]
  reset
  tran 5n 13.5u 0 10n
  meas tran t_fine when v(outa)=1.2 fall=1 from=2u
  meas tran v_fine find v(va) at=t_fine
  meas tran r_fine find v(vhv) at=t_fine
  let trip_mv = (v_fine - r_fine)*1000
  echo "trip_mv_$code = $&trip_mv"
end
.endc
.end
