Ulltick bias core: start-up of the reference on a supply ramp from 0 V

.option method=gear

* The source starts as a flat PWL at the corner supply for the operating point, and is then
* altered into the ramp from 0 V.
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
vpd pd 0 0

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
save i(vmeter) i(vr1_copy) vdd

* OPERATING POINT
op
let supply = v(vdd)
let i1_op_ua = i(vr1_copy) * 1e6
let itotal_op_ua = i(vmeter) * 1e6
print i1_op_ua itotal_op_ua

* RAMP FROM 0 V IN 2 US
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 2e-6
let ramp[3] = supply
alter @vsupply[pwl] = ramp
tran 0.2n 4u 0 1n

* REFERENCE AT THE END
* A core below a quarter of its design current (4 uA I1, 30 uA ITOTAL) at either point reports a
* 100 % error.
meas tran i1_end avg i(vr1_copy) from=3.9u to=4u
meas tran itotal_end avg i(vmeter) from=3.9u to=4u
meas tran supply_mid find v(vdd) at=1u
let i1_end_ua = i1_end * 1e6
let itotal_end_ua = itotal_end * 1e6
print i1_end_ua itotal_end_ua
let start_error_pct = abs(i1_end_ua / op1.i1_op_ua - 1) * 100
if i1_end_ua < 1 or op1.i1_op_ua < 1 or itotal_end_ua < 7.5 or op1.itotal_op_ua < 7.5
  let start_error_pct = 100
end
print start_error_pct
.endc

.end
