fcr_110k: whole circuit at 110 kHz, fast speed, trim code 8
.param freq=110k speed=1 extra_ua=0 cycles=6
.include $ROOT/flow/mf_seq_cosim.spice
.include benches/fcr_whole.inc
.end
