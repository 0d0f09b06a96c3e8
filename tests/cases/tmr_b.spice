* behavioural triple flip-flop: three copies of latch_b's master and slave, whose masters follow D
* through 5, 5 and 15 kohm into 10 fF (50, 50 and 150 ps); Q is the majority of the three slaves, each
* taken at half the supply, so that a copy that misses does not move Q
.subckt tmr_b Q Q_N CLK D VDD VSS
cm1 m1 vss 10f
rm1 m1 vss 1e12
bm1 vss m1 i=(v(d)-v(m1))/5k*0.5*(1-tanh((v(clk)-v(vdd)/2)/0.005))
bc1 c1 vss v=v(vdd)*0.5*(1+tanh((v(m1)-v(vdd)/2)/0.0005))
cs1 s1 vss 10f
rs1 s1 vss 1e12
bs1 vss s1 i=(v(c1)-v(s1))/10k*0.5*(1+tanh((v(clk)-v(vdd)/2)/0.005))
cm2 m2 vss 10f
rm2 m2 vss 1e12
bm2 vss m2 i=(v(d)-v(m2))/5k*0.5*(1-tanh((v(clk)-v(vdd)/2)/0.005))
bc2 c2 vss v=v(vdd)*0.5*(1+tanh((v(m2)-v(vdd)/2)/0.0005))
cs2 s2 vss 10f
rs2 s2 vss 1e12
bs2 vss s2 i=(v(c2)-v(s2))/10k*0.5*(1+tanh((v(clk)-v(vdd)/2)/0.005))
cm3 m3 vss 10f
rm3 m3 vss 1e12
bm3 vss m3 i=(v(d)-v(m3))/15k*0.5*(1-tanh((v(clk)-v(vdd)/2)/0.005))
bc3 c3 vss v=v(vdd)*0.5*(1+tanh((v(m3)-v(vdd)/2)/0.0005))
cs3 s3 vss 10f
rs3 s3 vss 1e12
bs3 vss s3 i=(v(c3)-v(s3))/10k*0.5*(1+tanh((v(clk)-v(vdd)/2)/0.005))
bq q vss v=v(vdd)*0.5*(1+tanh((tanh((v(s1)-v(vdd)/2)/0.005)+tanh((v(s2)-v(vdd)/2)/0.005)+tanh((v(s3)-v(vdd)/2)/0.005))/0.01))
bqn q_n vss v=v(vdd)-v(q)
.ends
