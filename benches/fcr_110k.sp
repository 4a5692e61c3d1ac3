fcr_110k: whole circuit at 110 kHz, fast speed, trim code 8, with a last cycle that meters 1 uA more from VHV
.param freq=110k speed=1 extra_ua=1 cycles=3
