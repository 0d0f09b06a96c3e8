* restoring_vm: switching point of the CLA-I output inverter and of narrower-PMOS variants,
* ss, VDD 1.08 V, at -40 C and 27 C. Vm is the input where the output equals the input.
* inv1 is kuriv_cla1_4's (PMOS 0.30 / NMOS 0.66 um); the others show how far sizing moves Vm.
.lib cornerMOSlv.lib mos_ss
vdd vdd 0 1.08
vin in 0 0
* inv1: PMOS 0.30/0.13, NMOS 0.66/0.13 (kuriv_cla1_4)
xn1 o1 in 0 0 sg13_lv_nmos w=0.66u l=0.13u
xp1 o1 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u
* inv2: PMOS 0.15/0.13
xn2 o2 in 0 0 sg13_lv_nmos w=0.66u l=0.13u
xp2 o2 in vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* inv3: PMOS 0.15/0.30
xn3 o3 in 0 0 sg13_lv_nmos w=0.66u l=0.13u
xp3 o3 in vdd vdd sg13_lv_pmos w=0.15u l=0.30u
* inv4: PMOS 0.15/0.50, NMOS 1.32/0.13
xn4 o4 in 0 0 sg13_lv_nmos w=1.32u l=0.13u
xp4 o4 in vdd vdd sg13_lv_pmos w=0.15u l=0.50u
.control
set num_threads=1
set echo_prefix = ""
foreach temp_c -40 27
option temp=$temp_c
echo "temp_c = $temp_c"
dc vin 0 1.08 1m
meas dc vm1 when v(o1)=v(in)
meas dc vm2 when v(o2)=v(in)
meas dc vm3 when v(o3)=v(in)
meas dc vm4 when v(o4)=v(in)
let v = vm1*1000
echo "inv1_vm_mv = $&v"
let v = vm2*1000
echo "inv2_vm_mv = $&v"
let v = vm3*1000
echo "inv3_vm_mv = $&v"
let v = vm4*1000
echo "inv4_vm_mv = $&v"
end
.endc
.end
