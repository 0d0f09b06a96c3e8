* cla1_weak_high: kuriv_cla1_4 carry chain, weak high of X1..X4 against time (ss, VDD 1.08 V)
* All P high (P=1, G=0, NB=1): X1..X4 rise only through the NMOS pass transistors.
* Case A: C0 held high, then falls once; X4 creeps up. Temperatures -40 C and 27 C.
* Case B: C0 low for 3 ns, 29 ns or 1 us, then rises; C0 -> X4, C4 delays at -40 C.
* Run by `make study-creep` (a folder with the kit's .spiceinit and the repository root on sourcepath).

.lib cornerMOSlv.lib mos_ss
* path relative to the repository root, found through sourcepath
.include cells/kuriv_cla1_4/kuriv_cla1_4.spice

.param vdd_v = 1.08
.param t_fall_s = 1n
* C0 ramp time, both edges
.param t_ramp_s = 50p
* C0 low time, 50 % to 50 %; 1 s means C0 never rises again in the run (case A)
.param t_low_s = 1
* load on each carry output, about one gate input
.param c_load_f = 2f

vdd vdd 0 {vdd_v}
vss vss 0 0
vhi hi 0 {vdd_v}
vlo lo 0 0

* C0: high, falls at t_fall_s, rises again t_low_s after the fall's 50 % point
vc0 c0 0 pwl(0 {vdd_v} {t_fall_s} {vdd_v} {t_fall_s+t_ramp_s} 0
+ {t_fall_s+t_low_s} 0 {t_fall_s+t_low_s+t_ramp_s} {vdd_v})

* ports: C0 P1 G1 NB1 P2 G2 NB2 P3 G3 NB3 P4 G4 NB4 C1 C2 C3 C4 VDD VSS
xdut c0 hi lo hi hi lo hi hi lo hi hi lo hi c1 c2 c3 c4 vdd vss kuriv_cla1_4
cl1 c1 0 {c_load_f}
cl2 c2 0 {c_load_f}
cl3 c3 0 {c_load_f}
cl4 c4 0 {c_load_f}

* one output inverter alone, same sizes, for the switching point
vinv inv_in 0 0
xinvn inv_out inv_in vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
xinvp inv_out inv_in vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

.control
set num_threads=1
set echo_prefix = ""

* ---------- case A, -40 C then 27 C ----------
foreach temp_c -40 27
option temp=$temp_c
echo "temp_c = $temp_c"
* switching point: inverter alone, vin where vout = vin; vin 0 to 1.08 V in 1 mV steps
dc vinv 0 1.08 1m
meas dc inv_vm when v(inv_out)=v(inv_in)
let inv_vm_mv = inv_vm*1000
echo "inv_switch_vm_mv = $&inv_vm_mv"
* DC operating point with C0 = 0 V (one-point sweep overrides the pwl)
dc vc0 0 0 1
let x1_dc_mv = v(xdut.x1)*1000
let x4_dc_mv = v(xdut.x4)*1000
let c4_dc_mv = v(c4)*1000
echo "x1_dc_c0low_mv = $&x1_dc_mv"
echo "x4_dc_c0low_mv = $&x4_dc_mv"
echo "c4_dc_c0low_mv = $&c4_dc_mv"
* print step 10 ps, stop 10.1 us, step at most 0.1 ns
tran 10p 10.1u 0 0.1n
* C0 50 % point is t_fall_s + t_ramp_s/2 = 1.025 ns; figures below are at edge + 1, 3, 10, 29, 100 ns, 1, 10 us
meas tran x1_1n find v(xdut.x1) at=2.025n
meas tran x1_3n find v(xdut.x1) at=4.025n
meas tran x1_10n find v(xdut.x1) at=11.025n
meas tran x1_29n find v(xdut.x1) at=30.025n
meas tran x1_100n find v(xdut.x1) at=101.025n
meas tran x1_1u find v(xdut.x1) at=1.001025u
meas tran x1_10u find v(xdut.x1) at=10.001025u
meas tran x4_1n find v(xdut.x4) at=2.025n
meas tran x4_3n find v(xdut.x4) at=4.025n
meas tran x4_10n find v(xdut.x4) at=11.025n
meas tran x4_29n find v(xdut.x4) at=30.025n
meas tran x4_100n find v(xdut.x4) at=101.025n
meas tran x4_1u find v(xdut.x4) at=1.001025u
meas tran x4_10u find v(xdut.x4) at=10.001025u
* C0 50 % falling -> C4 50 % falling (0.54 V = VDD/2)
meas tran c4_fall trig v(c0) val=0.54 fall=1 targ v(c4) val=0.54 fall=1
let v = x1_1n*1000
echo "x1_at_1ns_mv = $&v"
let v = x1_3n*1000
echo "x1_at_3ns_mv = $&v"
let v = x1_10n*1000
echo "x1_at_10ns_mv = $&v"
let v = x1_29n*1000
echo "x1_at_29ns_mv = $&v"
let v = x1_100n*1000
echo "x1_at_100ns_mv = $&v"
let v = x1_1u*1000
echo "x1_at_1us_mv = $&v"
let v = x1_10u*1000
echo "x1_at_10us_mv = $&v"
let v = x4_1n*1000
echo "x4_at_1ns_mv = $&v"
let v = x4_3n*1000
echo "x4_at_3ns_mv = $&v"
let v = x4_10n*1000
echo "x4_at_10ns_mv = $&v"
let v = x4_29n*1000
echo "x4_at_29ns_mv = $&v"
let v = x4_100n*1000
echo "x4_at_100ns_mv = $&v"
let v = x4_1u*1000
echo "x4_at_1us_mv = $&v"
let v = x4_10u*1000
echo "x4_at_10us_mv = $&v"
let v = c4_fall*1e12
echo "c0_fall_to_c4_fall_ps = $&v"
end

* ---------- case B, -40 C: C0 low 3 ns, 29 ns or 1 us, then rises ----------
* reset reloads the circuit and sets temp back to 27 C, so set it after each reset;
* same step bound in all three runs, so the delays compare
echo "temp_c = -40"
alterparam t_low_s = 3n
reset
option temp=-40
* print step 1 ps, stop 9 ns, step at most 10 ps
tran 1p 9n 0 10p
* C0 50 % rising at 1.025 ns + 3 ns
meas tran x4_before_rise find v(xdut.x4) at=4.025n
meas tran c4_before_rise find v(c4) at=4.025n
let v = x4_before_rise*1000
echo "x4_before_c0_rise_low3ns_mv = $&v"
let v = c4_before_rise*1000
echo "c4_before_c0_rise_low3ns_mv = $&v"
* X4 down to 108 mV (10 % of VDD), then C4 up through 0.54 V (VDD/2)
let tp_x4 = -1
let tp_c4 = -1
meas tran tp_x4 trig v(c0) val=0.54 rise=1 targ v(xdut.x4) val=0.108 fall=1
meas tran tp_c4 trig v(c0) val=0.54 rise=1 targ v(c4) val=0.54 rise=1
let v = tp_x4*1e12
echo "c0_rise_to_x4_108mv_low3ns_ps = $&v"
if tp_c4 > 0
  let v = tp_c4*1e12
  echo "c0_rise_to_c4_rise_low3ns_ps = $&v"
else
  echo "c0_rise_to_c4_rise_low3ns_ps = none"
end
alterparam t_low_s = 29n
reset
option temp=-40
* print step 1 ps, stop 35 ns, step at most 10 ps
tran 1p 35n 0 10p
* C0 50 % rising at 1.025 ns + 29 ns
meas tran x4_before_rise find v(xdut.x4) at=30.025n
meas tran c4_before_rise find v(c4) at=30.025n
let v = x4_before_rise*1000
echo "x4_before_c0_rise_low29ns_mv = $&v"
let v = c4_before_rise*1000
echo "c4_before_c0_rise_low29ns_mv = $&v"
* X4 down to 108 mV (10 % of VDD), then C4 up through 0.54 V (VDD/2)
let tp_x4 = -1
let tp_c4 = -1
meas tran tp_x4 trig v(c0) val=0.54 rise=1 targ v(xdut.x4) val=0.108 fall=1
meas tran tp_c4 trig v(c0) val=0.54 rise=1 targ v(c4) val=0.54 rise=1
let v = tp_x4*1e12
echo "c0_rise_to_x4_108mv_low29ns_ps = $&v"
if tp_c4 > 0
  let v = tp_c4*1e12
  echo "c0_rise_to_c4_rise_low29ns_ps = $&v"
else
  echo "c0_rise_to_c4_rise_low29ns_ps = none"
end
alterparam t_low_s = 1u
reset
option temp=-40
* print step 1 ps, stop 1.007 us, step at most 10 ps
tran 1p 1.007u 0 10p
* C0 50 % rising at 1.025 ns + 1 us
meas tran x4_before_rise find v(xdut.x4) at=1.001025u
meas tran c4_before_rise find v(c4) at=1.001025u
let v = x4_before_rise*1000
echo "x4_before_c0_rise_low1us_mv = $&v"
let v = c4_before_rise*1000
echo "c4_before_c0_rise_low1us_mv = $&v"
* X4 down to 108 mV (10 % of VDD), then C4 up through 0.54 V (VDD/2)
let tp_x4 = -1
let tp_c4 = -1
meas tran tp_x4 trig v(c0) val=0.54 rise=1 targ v(xdut.x4) val=0.108 fall=1
meas tran tp_c4 trig v(c0) val=0.54 rise=1 targ v(c4) val=0.54 rise=1
let v = tp_x4*1e12
echo "c0_rise_to_x4_108mv_low1us_ps = $&v"
if tp_c4 > 0
  let v = tp_c4*1e12
  echo "c0_rise_to_c4_rise_low1us_ps = $&v"
else
  echo "c0_rise_to_c4_rise_low1us_ps = none"
end
.endc
.end
