# Sequencer layout through the stock OpenROAD flow, timed afterwards by the seq_flow bench

SEQ_FLOW_SOURCES := rtl/mf_seq.sv flow/mf_seq.sdc flow/seq_flow.mk flow/seq_tracks.tcl \
	flow/seq_fastroute.tcl flow/seq_flow.py

.PHONY: seq-flow
seq-flow: build/seq_flow/flow_time.txt

build/seq_flow/flow_time.txt: $(SEQ_FLOW_SOURCES)
	python3 flow/seq_flow.py --flow-only
BUILD_TARGETS += seq-flow
