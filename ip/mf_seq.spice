* mf_seq: sequencer RTL in Icarus through d_cosim, with kit buffers on every pin

* The model mf_seq_rtl (d_cosim on build/seq/mf_seq.vvp) is defined by the deck, which
* includes flow/mf_seq_cosim.spice. A cell file is read without $ROOT, and ngspice lowers the
* case of a path in sim_args, so only a deck line can name the compiled file safely.

.subckt mf_seq CLK RSTN SPEED FLIP_EN REQA REQB DONE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 VDDD VSS

* Bridges, thresholds equal so that no edge passes through x
.model mf_seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model mf_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* The clock pin feeds the bridge directly, without a kit buffer (one switching at every 40 MHz edge
* made a whole-circuit run 2.7 times as long) and without the clock gate's 4.9 fF, whose charge error
* on the 40 MHz sine held every step between flips near 2 ns. The bridge then sees each clock edge at
* the first time point past it, up to one maximum step late. seq_power simulates the clock path at
* transistor level.

* Input buffers
XBRSTN rstn_b RSTN VDDD VSS sg13g2_buf_1
XBSPEED speed_b SPEED VDDD VSS sg13g2_buf_1
XBFLIP_EN flip_en_b FLIP_EN VDDD VSS sg13g2_buf_1
XBREQA reqa_b REQA VDDD VSS sg13g2_buf_1
XBREQB reqb_b REQB VDDD VSS sg13g2_buf_1

* Verilog ports in declaration order, ctrl most significant bit first
AIN [CLK rstn_b speed_b flip_en_b reqa_b reqb_b] [d_clk d_rstn d_speed d_flip_en d_reqa d_reqb] mf_seq_in
ARTL [d_clk d_rstn d_speed d_flip_en d_reqa d_reqb]
+ [d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] mf_seq_rtl
AOUT [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_done]
+ [c0_r c1_r c2_r c3_r c4_r c5_r c6_r c7_r c8_r c9_r c10_r done_r] mf_seq_out

* Output buffers
XB0 C0 c0_r VDDD VSS sg13g2_buf_1
XB1 C1 c1_r VDDD VSS sg13g2_buf_1
XB2 C2 c2_r VDDD VSS sg13g2_buf_1
XB3 C3 c3_r VDDD VSS sg13g2_buf_1
XB4 C4 c4_r VDDD VSS sg13g2_buf_1
XB5 C5 c5_r VDDD VSS sg13g2_buf_1
XB6 C6 c6_r VDDD VSS sg13g2_buf_1
XB7 C7 c7_r VDDD VSS sg13g2_buf_1
XB8 C8 c8_r VDDD VSS sg13g2_buf_1
XB9 C9 c9_r VDDD VSS sg13g2_buf_1
XB10 C10 c10_r VDDD VSS sg13g2_buf_1
XBDONE DONE done_r VDDD VSS sg13g2_buf_1

* Wire load, output routes
CW0 C0 VSS 3f
CW1 C1 VSS 3f
CW2 C2 VSS 3f
CW3 C3 VSS 3f
CW4 C4 VSS 3f
CW5 C5 VSS 3f
CW6 C6 VSS 3f
CW7 C7 VSS 3f
CW8 C8 VSS 3f
CW9 C9 VSS 3f
CW10 C10 VSS 3f
CWDONE DONE VSS 3f

.ends
