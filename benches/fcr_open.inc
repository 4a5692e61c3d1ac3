* figures of the load-open run: the over-voltage hold, the highest VRECT and the first flip after release
.control
meas tran vrect_high max v(vrect)
meas tran t_hold when v(xdut.xrect.ov)=0.6 rise=1
meas tran t_release when v(xdut.xrect.ov)=0.6 fall=1
meas tran vrect_trip find v(vrect) at=t_hold
meas tran vrect_release find v(vrect) at=t_release
meas tran t_resume when v(xdut.done)=0.6 rise=1 from=$&t_release

* requests raised while flipping was held off
let samples = length(time)
let t_now = time[1,samples-1]
let held = (t_now gt t_hold + 100n) and (t_now lt t_release)
let request = (v(xdut.reqa)[1,samples-1] gt 0.6) * (v(xdut.reqa)[0,samples-2] le 0.6)
let request = request + (v(xdut.reqb)[1,samples-1] gt 0.6) * (v(xdut.reqb)[0,samples-2] le 0.6)
let held_flips = mean(request*held)*length(held)

let vrect_max_v = vrect_high
let trip_v = vrect_trip
let release_v = vrect_release
let resume_us = t_resume*1e6
print vrect_max_v trip_v release_v held_flips resume_us
.endc
