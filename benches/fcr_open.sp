fcr_open: whole circuit at 110 kHz with the load open and VRECT just under the over-voltage trip
.param freq=110k speed=1 extra_ua=0 cycles=1
.param vr0=2.96 rload=1e12 t_return=10u t_stop=22u

* the load returns through a bench switch once the hold has begun
Vreturn return 0 pwl(0 0 {t_return} 0 {t_return+10n} 1)
Sreturn vrect load_return return 0 load_switch
Rreturn load_return 0 125k
.model load_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
