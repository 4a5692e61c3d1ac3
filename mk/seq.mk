# Sequencer: RTL test, d_cosim build, synthesis and the gate netlist for seq_power

SEQ_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELLS := $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_IVERILOG := iverilog -g2012 -Wno-timescale

.PHONY: seq seq-tb
seq: build/seq/mf_seq.vvp build/seq/mf_seq_gates.spice

# Icarus says sorry for every specify path of the kit's cells, so its messages go to a log.
build/seq/mf_seq.vvp: rtl/mf_seq.sv
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s mf_seq -o $@ $< $(SEQ_CELLS) 2> $(@D)/mf_seq_vvp.log

build/seq/mf_seq_syn.json: rtl/mf_seq.sv flow/mf_seq_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c flow/mf_seq_synth.tcl

build/seq/mf_seq_gates.spice: build/seq/mf_seq_syn.json flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $(SEQ_KIT)/spice/sg13g2_stdcell.spice $@

build/seq/mf_seq_tb.vvp: tb/mf_seq_tb.sv rtl/mf_seq.sv
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s mf_seq_tb -o $@ $^ $(SEQ_CELLS) 2> $(@D)/mf_seq_tb_vvp.log

seq-tb: build/seq/mf_seq_tb.vvp
	vvp -n $< | tee build/seq/mf_seq_tb.log
	grep -q "^failures = 0$$" build/seq/mf_seq_tb.log
	grep -q "^unknown_outputs = 0$$" build/seq/mf_seq_tb.log
BUILD_TARGETS += seq
