* behavioural flip-flop with a known capture edge: a master that follows D through 5 kohm into 10 fF
* (50 ps) while CLK is below half the supply, a sharp comparator, and a slave that follows it through
* 10 kohm into 10 fF (100 ps) while CLK is above half the supply; Q and Q_N buffer the slave
.subckt latch_b Q Q_N CLK D VDD VSS
cm m vss 10f
rm m vss 1e12
bm vss m i=(v(d)-v(m))/5k*0.5*(1-tanh((v(clk)-v(vdd)/2)/0.005))
bc c vss v=v(vdd)*0.5*(1+tanh((v(m)-v(vdd)/2)/0.0005))
cs s vss 10f
rs s vss 1e12
bs vss s i=(v(c)-v(s))/10k*0.5*(1+tanh((v(clk)-v(vdd)/2)/0.005))
bq q vss v=v(s)
bqn q_n vss v=v(vdd)-v(s)
.ends
