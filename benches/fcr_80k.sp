fcr_80k: whole circuit at 80 kHz, slow speed, trim code 8
.param freq=80k speed=0 extra_ua=0 cycles=3
