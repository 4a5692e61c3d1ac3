# Sequencer synthesis onto sg13g2_stdcell, typical library
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# SEQ_RTL and SEQ_OUT let the capture sweep synthesize another version of the sequencer
set rtl [expr {[info exists ::env(SEQ_RTL)] ? $::env(SEQ_RTL) : "rtl/mf_seq.sv"}]
set out [expr {[info exists ::env(SEQ_OUT)] ? $::env(SEQ_OUT) : "build/seq"}]

read_liberty -lib $liberty
read_slang $rtl --top mf_seq
hierarchy -check -top mf_seq

synth -top mf_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

tee -o $out/mf_seq_stat.txt stat -liberty $liberty
write_verilog -noattr $out/mf_seq_syn.v
write_json $out/mf_seq_syn.json
