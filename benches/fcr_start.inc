* start state just after a B-flip: VA rebuilt to etar VRECT (the array alone, array_phase), VB at ground, every flying
* capacitor at u = etar VRECT / 3 and stacked as the S3 arrangement leaves it

.param etar=0.70
.param u0={etar*vr0/3}
.ic v(vrect)={vr0} v(va)={3*u0} v(vb)=0
.ic v(xdut.xarray.p3)={u0} v(xdut.xarray.m1)={u0} v(xdut.xarray.m2)={u0}
.ic v(xdut.xarray.p1)={2*u0} v(xdut.xarray.p2)={2*u0} v(xdut.xarray.m4)={2*u0} v(xdut.xarray.p4)={3*u0}

* switch wells at the higher terminal
.ic v(xdut.xarray.xs2.well)={3*u0} v(xdut.xarray.xs3.well)={3*u0} v(xdut.xarray.xs4.well)={3*u0}
.ic v(xdut.xarray.xs5.well)={2*u0} v(xdut.xarray.xs10b.well)={2*u0} v(xdut.xarray.xs10c.well)={2*u0}
