* trim reach on each side of code 8, from the trip points d_low, d_mid and d_high (V) of codes 0, 8 and 15
.control
let trips_found = $?d_low + $?d_mid + $?d_high
if trips_found eq 3
  let up_mv = ($d_high - $d_mid) * 1000
  let down_mv = ($d_mid - $d_low) * 1000
  * the shorter side, written so that a missing side leaves no span at all
  let span_mv = (up_mv + down_mv - abs(up_mv - down_mv))/2
  print up_mv
  print down_mv
  print span_mv
else
  echo "trim_span: a trip point is missing, so no span is printed"
end
.endc
