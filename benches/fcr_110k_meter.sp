fcr_110k_meter: whole circuit at 110 kHz with 1 uA more drawn from VHV, a known answer for the overhead meter
.param freq=110k speed=1 extra_ua=1 cycles=6
.include $ROOT/flow/mf_seq_cosim.spice
.include benches/fcr_whole.inc
.end
