idle_timer: the idle timer's count from a release, and its supply power in normal operation

* Three copies of the rectifier with both terminals at ground and both comparators off, each
* with its own bias and metered VDDA:
*   count: RSTN released at 1 us and never dropped again, so the timer runs to its end
*   reset: RSTN low for 1 us every 6.25 us, which resets the timer as the requests do at 80 kHz
*   held:  RSTN low throughout, so the timer never runs
* The timer's power is the difference between the reset and held copies.
.param vr0=2.4
.csparam vdd={vdd}

Vrect vrect 0 {vr0}
Vcount_rstn count_rstn_src 0 pwl(0 0 1u 0 1.01u {vdd})
Vreset_rstn reset_rstn_src 0 pulse({vdd} 0 2u 2n 2n 1u 6.25u)

.subckt idle_copy vrect rstn_src vdda
Xbias vdda 0 ibc ibr mf_bias
Rcmp ibc vdda 1meg
Xrect va vb vrect vrect vdda 0 ibr outa outb done rstn flip_en reqa reqb mf_rect
Rva va 0 10k
Rvb vb 0 10k
Routa outa 0 10k
Routb outb 0 10k
Rdone done 0 10k
Rflip_en vdda flip_en 10k
Rrstn rstn_src rstn 10k
.ends idle_copy

Vdda_count vdda_count 0 {vdd}
Vdda_reset vdda_reset 0 {vdd}
Vdda_held vdda_held 0 {vdd}
Xcount vrect count_rstn_src vdda_count idle_copy
Xreset vrect reset_rstn_src vdda_reset idle_copy
Xheld vrect 0 vdda_held idle_copy

.options rshunt=1e12 klu trtol=1 chgtol=1e-16

.control
set num_threads=1
save v(xcount.xrect.texpn) v(vdda_reset) i(vdda_reset) v(vdda_held) i(vdda_held)
tran 10n 46u 0 50n
let half = vdd/2
meas tran t_fire when v(xcount.xrect.texpn)=half fall=1
let p_reset = -i(vdda_reset)*v(vdda_reset)
let p_held = -i(vdda_held)*v(vdda_held)
meas tran reset_avg avg p_reset from=8.25u to=45.75u
meas tran held_avg avg p_held from=8.25u to=45.75u
let fire_us = (t_fire - 1u)*1e6
let idle_power_uw = (reset_avg - held_avg)*1e6
print fire_us idle_power_uw
.endc
.end
