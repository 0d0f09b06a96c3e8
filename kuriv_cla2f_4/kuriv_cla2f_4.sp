* t
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include "/work/main/build/signoff/try2f/netlists/kuriv_cla2f_4.spice"
xdut c0 p1 gb1 n1 p2 gb2 n2 p3 gb3 n3 p4 gb4 n4 c1 c2 c3 c4 vdd vss kuriv_cla2f_4
vvdd vdd 0 1.2
vvss vss 0 0
vc0 c0 0 pwl(0 0 1n 0 1.05n 1.2 21n 1.2 21.05n 0 41n 0 41.05n 1.2)
vp1 p1 0 1.2
vgb1 gb1 0 1.2
vn1 n1 0 0
vp2 p2 0 1.2
vgb2 gb2 0 1.2
vn2 n2 0 0
vp3 p3 0 1.2
vgb3 gb3 0 1.2
vn3 n3 0 0
vp4 p4 0 1.2
vgb4 gb4 0 1.2
vn4 n4 0 0
cl1 c1 0 10f
cl2 c2 0 10f
cl3 c3 0 10f
cl4 c4 0 10f
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-10
.tran 5p 60n
.meas tran dr1 trig v(c0) val=0.6 rise=1 td=0.5n targ v(c1) val=0.6 rise=1 td=0.5n
.meas tran df1 trig v(c0) val=0.6 fall=1 td=20.5n targ v(c1) val=0.6 fall=1 td=20.5n
.meas tran dr21 trig v(c0) val=0.6 rise=1 td=40.5n targ v(c1) val=0.6 rise=1 td=40.5n
.meas tran dr2 trig v(c0) val=0.6 rise=1 td=0.5n targ v(c2) val=0.6 rise=1 td=0.5n
.meas tran df2 trig v(c0) val=0.6 fall=1 td=20.5n targ v(c2) val=0.6 fall=1 td=20.5n
.meas tran dr22 trig v(c0) val=0.6 rise=1 td=40.5n targ v(c2) val=0.6 rise=1 td=40.5n
.meas tran dr3 trig v(c0) val=0.6 rise=1 td=0.5n targ v(c3) val=0.6 rise=1 td=0.5n
.meas tran df3 trig v(c0) val=0.6 fall=1 td=20.5n targ v(c3) val=0.6 fall=1 td=20.5n
.meas tran dr23 trig v(c0) val=0.6 rise=1 td=40.5n targ v(c3) val=0.6 rise=1 td=40.5n
.meas tran dr4 trig v(c0) val=0.6 rise=1 td=0.5n targ v(c4) val=0.6 rise=1 td=0.5n
.meas tran df4 trig v(c0) val=0.6 fall=1 td=20.5n targ v(c4) val=0.6 fall=1 td=20.5n
.meas tran dr24 trig v(c0) val=0.6 rise=1 td=40.5n targ v(c4) val=0.6 rise=1 td=40.5n
.meas tran iq avg i(vvdd) from=15n to=20n
.meas tran iq2 avg i(vvdd) from=35n to=40n
.end
