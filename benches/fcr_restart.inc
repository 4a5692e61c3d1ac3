* figures of a restart: the first flip after the idle timer, VRECT's lowest and the highest terminal
.control
meas tran t_first_done when v(xdut.done)=0.6 rise=1
let restart_us = t_first_done*1e6
meas tran vrect_low min v(vrect)
let terminal = v(va)*(v(va) gt v(vb)) + v(vb)*(v(vb) ge v(va))
meas tran terminal_high max terminal
let vrect_min_v = vrect_low
let terminal_max_v = terminal_high

* requests in the last cycle of the run
let samples = length(time)
let t_now = time[1,samples-1]
let last = t_now gt (t_stop - 1/freq)
let request = (v(xdut.reqa)[1,samples-1] gt 0.6) * (v(xdut.reqa)[0,samples-2] le 0.6)
let request = request + (v(xdut.reqb)[1,samples-1] gt 0.6) * (v(xdut.reqb)[0,samples-2] le 0.6)
let flips_last_cycle = mean(request*last)*length(last)
print restart_us vrect_min_v terminal_max_v flips_last_cycle
.endc
