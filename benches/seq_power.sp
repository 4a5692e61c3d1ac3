seq_power: synthesized sequencer on the kit's transistor-level cells, two flips per 110 kHz period

.include $ROOT/build/seq/mf_seq_gates.spice
.include $ROOT/flow/mf_seq_cosim.spice

* The two requests land at different phases of the clock period. B keeps the phase it would have
* half a rectifier period after A, but 122 clock periods earlier, so that the run can stop soon after.
.param tper={1/110k}
.param tflip_a=500.007n
.param tflip_b={tflip_a + tper/2 + 13n - 122*25n}
.param tstart=300n
.csparam tper={tper}
.csparam tflip_a={tflip_a}
.csparam tflip_b={tflip_b}
.csparam tstart={tstart}

* Flip window from tstart and idle window after it. Both are whole clock periods (116 and 40), so the
* clock buffer's edges cancel when the idle power is taken off the flip window.
.param tidle_from=3.2u
.param tidle_to={tidle_from + 1u}
.csparam tidle_from={tidle_from}
.csparam tidle_to={tidle_to}

* Supplies: the sequencer and its clock buffer are metered alone
VDDQ vddq 0 {vdd}
VBENCH vbench 0 {vdd}
VCOSIM vcosim 0 {vdd}

* 40 MHz clock through the clock input buffer
VCLK clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
RCLK clk_src clk_in 200
XCLKBUF clk clk_in vddq 0 sg13g2_buf_1

* Static inputs and power-on reset
VRST rst_src 0 pwl(0 0 100n 0 101n {vdd})
RRST rst_src rstn 1k
RSPEED vbench speed 1k
RFLIPEN vbench flip_en 1k

* Rectifier latches, set at the crossing and cleared by done
VSETA seta_src 0 pulse(0 {vdd} {tflip_a} 1n 1n 20n {tper})
VSETB setb_src 0 pulse(0 {vdd} {tflip_b} 1n 1n 20n {tper})
RSETA seta_src seta 1k
RSETB setb_src setb 1k
XCLR clear done vbench 0 sg13g2_inv_1
XLATCHA reqa seta vbench clear vbench 0 sg13g2_dfrbpq_1
XLATCHB reqb setb vbench clear vbench 0 sg13g2_dfrbpq_1

* Sequencer
XSEQ clk rstn speed flip_en reqa reqb done g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vddq 0 mf_seq_gates

* Level-shifter inputs
CL0 g0 0 5f
CL1 g1 0 5f
CL2 g2 0 5f
CL3 g3 0 5f
CL4 g4 0 5f
CL5 g5 0 5f
CL6 g6 0 5f
CL7 g7 0 5f
CL8 g8 0 5f
CL9 g9 0 5f
CL10 g10 0 5f
CLDONE done 0 5f

* RTL in d_cosim beside it, on its own supply and on the same buffered clock, as a check of the cell
* that the whole circuit uses
XRTL clk rstn speed flip_en reqa reqb r_done r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 vcosim 0 mf_seq
CR0 r0 0 5f
CR1 r1 0 5f
CR2 r2 0 5f
CR3 r3 0 5f
CR4 r4 0 5f
CR5 r5 0 5f
CR6 r6 0 5f
CR7 r7 0 5f
CR8 r8 0 5f
CR9 r9 0 5f
CR10 r10 0 5f
CRDONE r_done 0 5f

.save i(vddq) v(vddq) v(done) v(r_done) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)

.tran 2n {tidle_to + 10n}

.control
run
.endc

.include benches/seq_power.inc

.end
