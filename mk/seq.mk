# Sequencer: d_cosim build, synthesis and the gate netlist for seq_power

SEQ_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELLS := $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_IVERILOG := iverilog -g2012 -Wno-timescale

.PHONY: seq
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

BUILD_TARGETS += seq

# Capture sweep: a request swept across the clock gate's capture window at transistor level,
# on this sequencer and on the first cut (tests/cases/mf_seq_first_cut.sv), which must fail it
SEQ_FIRST := build/seq/first_cut

.PHONY: seq-capture
$(SEQ_FIRST)/mf_seq_gates.spice: tests/cases/mf_seq_first_cut.sv flow/mf_seq_synth.tcl flow/netlist_spice.py
	@mkdir -p $(@D)
	SEQ_RTL=$< SEQ_OUT=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c flow/mf_seq_synth.tcl
	python3 flow/netlist_spice.py $(@D)/mf_seq_syn.json $(SEQ_KIT)/spice/sg13g2_stdcell.spice $@

# The page is written before the verdict, so that a failing sweep is recorded too.
seq-capture: build/seq/mf_seq_gates.spice $(SEQ_FIRST)/mf_seq_gates.spice
	rm -f build/seq/capture.txt
	python3 benches/seq_capture.py --label mf_seq --netlist build/seq/mf_seq_gates.spice \
		--table build/seq/capture.txt
	python3 benches/seq_capture.py --label first_cut --netlist $(SEQ_FIRST)/mf_seq_gates.spice \
		--table build/seq/capture.txt
	python3 benches/seq_capture.py --write-doc doc/seq_capture.rst --table build/seq/capture.txt
	python3 benches/seq_capture.py --verdict --table build/seq/capture.txt
