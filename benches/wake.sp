Ulltick bias core: wake-up from power-down with the delay line as load

* Gear integration, because trapezoidal ringing on the ammeter current looks like a slow creep
.option method=gear

vdd vdd 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pd_drive pd 1k

xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xlinebias vdd 0 pd itotal gpos gneg line_out gline gline line_bias
vmeter line_out ibias 0

* LINE AS LOAD
vstart start 0 0
varm arm 0 0
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line

* I1 READING
.include r1_copy.inc

.control
save i(vmeter) i(vr1_copy)
tran 0.1n 1550n 0 0.5n

* ITOTAL AND I1 FOR THE WAKE TIME
* tdc.post finds the wake time, and holds the settled currents to a quarter of their design
* values (30 uA ITOTAL, 4 uA I1) first.
wrdata wake.txt i(vmeter) i(vr1_copy)
.endc

.end
