Ulltick bias core: wake-up from power-down with the delay line as load

* Gear integration, because trapezoidal ringing on the ammeter current looks like a slow creep
.option method=gear

vdd vdd 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pd_drive pd 1k

xbias vdd 0 pd itotal bias_core
vmeter itotal ibias 0

* LINE AS LOAD
vstart start 0 0
varm arm 0 0
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line

.control
save i(vmeter) vdd xbias.xref.nr1
tran 0.1n 1550n 0 0.5n

* SETTLED VALUES
meas tran itotal_settled avg i(vmeter) from=1450n to=1550n
let drop = v(vdd) - v(xbias.xref.nr1)
meas tran r1_drop avg drop from=1450n to=1550n
let itotal_ua = itotal_settled * 1e6
* I1 from the drop across R1 at its nominal 24.3 kOhm
let i1_ua = r1_drop / 24.3e3 * 1e6
print itotal_ua i1_ua

* WAKE TIME
* Last sample outside 1 % of the settled ITOTAL, counted from the PD edge. A core below a
* quarter of its design current (30 uA ITOTAL, 4 uA I1) reports the whole run instead.
let outside = abs(i(vmeter) - itotal_settled) gt 0.01 * itotal_settled
let last_outside = vecmax(time * outside)
let wake_ns = (last_outside - 50.05e-9) * 1e9
if itotal_ua < 7.5 or i1_ua < 1
  let wake_ns = 1550
end
print wake_ns
.endc

.end
