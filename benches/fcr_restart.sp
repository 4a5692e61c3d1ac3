fcr_restart: whole circuit at 110 kHz restarting from a discharged Cp with VRECT held at 2.4 V
.param freq=110k speed=1 extra_ua=0 cycles=1
.param vr0=2.4 va0=0 vb0=0 t_stop=32u

* VRECT held from outside through 10 ohm; a hold of 1e12 ohm leaves it on its own 680 pF
.param hold_ohm=10
Vhold vhold 0 {vr0}
Rhold vhold vrect {hold_ohm}
