* the behavioural flip-flop of latch_b.spice with its slave cut from Q, which stays low
.subckt latch_dead Q Q_N CLK D VDD VSS
cm m vss 10f
rm m vss 1e12
bm vss m i=(v(d)-v(m))/5k*0.5*(1-tanh((v(clk)-v(vdd)/2)/0.005))
bc c vss v=v(vdd)*0.5*(1+tanh((v(m)-v(vdd)/2)/0.0005))
cs s vss 10f
rs s vss 1e12
bs vss s i=(v(c)-v(s))/10k*0.5*(1+tanh((v(clk)-v(vdd)/2)/0.005))
bq q vss v=0
bqn q_n vss v=v(vdd)
.ends
