# creep: weak high of the kuriv_cla1_4 carry chain

Study decks (plain ngspice, kit corner mos_ss, VDD 1.08 V) on the hand schematic; not signoff benches.
They print `name = value` lines. `make study-creep` runs both into build/creep/ (one thread each,
about 2 minutes in all).

- `cla1_weak_high.sp`: all P=1 G=0 NB=1, 2 fF on each Ck.
  Case A, at -40 C and 27 C: C0 falls (50 ps ramp) after a long high; v(xdut.x1) and v(xdut.x4) at
  1, 3, 10, 29, 100 ns, 1 and 10 us after the C0 50 % point; the DC point with C0 = 0 V; C0 fall ->
  C4 fall at 0.54 V; the switching point of one output inverter alone (vin where vout = vin).
  Case B, at -40 C: C0 low for 3 ns, 29 ns or 1 us, then rises; X4 and C4 before the edge,
  C0 rise -> X4 at 108 mV and C0 rise -> C4 rise at 0.54 V (`none` when C4 never fell).
- `restoring_vm.sp`: switching point of the output inverter and of three narrower-PMOS variants, at
  -40 C and 27 C: how far sizing moves it.
