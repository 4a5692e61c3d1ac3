* mf_seq_rtl: the compiled sequencer for the d_cosim instance in mf_seq
.model mf_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mf_seq.vvp"] delay=100p
