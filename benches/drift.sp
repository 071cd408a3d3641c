Ulltick LSB drift over temperature, bias core driving the delay line

.option method=gear
* KLU gives the same tap times as the default solver in about 30 % less CPU time. Device bypass
* moved the LSB by 0.2 ps at -20 C, and a step cap of 50 or 100 ps by 1 to 3 ps, so neither is used.
.options klu

vdd vdd 0 {vdd}
vpd pd 0 0
rhalf_top vdd half 10meg
rhalf_bottom half 0 10meg

xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xlinebias vdd 0 pd itotal gpos gneg ibias gline gline line_bias

* LINE
* The operating point is the settled bias, so START comes 1.5 ns in. A 30 ns lead gave the same
* LSB at every temperature to within 0.001 ps.
varm arm 0 pwl(0 0 0.5n 0 0.6n {vdd})
vstart start_drive 0 pwl(0 0 1.5n 0 1.6n {vdd})
rstart start_drive start 50
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line

* SAMPLER AS THE TAPS' LOAD, STOP IDLE
xsampler vdd 0 arm 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ hit
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 sampler

.control
save xline.line_in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 half

* TAP ARRIVALS AT EACH TEMPERATURE
* The LSB and its drift are worked out from these by tdc.post.
foreach celsius -20 0 27 55 85
  option temp=$celsius
  tran 0.5n 16.5n 0 20p
  echo "temp_c = $celsius"
  meas tran arrival0 when v(xline.line_in)=v(half) rise=1
  meas tran arrival1 when v(t0)=v(half) rise=1
  meas tran arrival2 when v(t1)=v(half) rise=1
  meas tran arrival3 when v(t2)=v(half) rise=1
  meas tran arrival4 when v(t3)=v(half) rise=1
  meas tran arrival5 when v(t4)=v(half) rise=1
  meas tran arrival6 when v(t5)=v(half) rise=1
  meas tran arrival7 when v(t6)=v(half) rise=1
  meas tran arrival8 when v(t7)=v(half) rise=1
  meas tran arrival9 when v(t8)=v(half) rise=1
  meas tran arrival10 when v(t9)=v(half) rise=1
  meas tran arrival11 when v(t10)=v(half) rise=1
  meas tran arrival12 when v(t11)=v(half) rise=1
  meas tran arrival13 when v(t12)=v(half) rise=1
  meas tran arrival14 when v(t13)=v(half) rise=1
  meas tran arrival15 when v(t14)=v(half) rise=1
  meas tran arrival16 when v(t15)=v(half) rise=1
  meas tran arrival17 when v(t16)=v(half) rise=1
  meas tran arrival18 when v(t17)=v(half) rise=1
  meas tran arrival19 when v(t18)=v(half) rise=1
  meas tran arrival20 when v(t19)=v(half) rise=1
  meas tran arrival21 when v(t20)=v(half) rise=1
  meas tran arrival22 when v(t21)=v(half) rise=1
  meas tran arrival23 when v(t22)=v(half) rise=1
  meas tran arrival24 when v(t23)=v(half) rise=1
  meas tran arrival25 when v(t24)=v(half) rise=1
  meas tran arrival26 when v(t25)=v(half) rise=1
  meas tran arrival27 when v(t26)=v(half) rise=1
  meas tran arrival28 when v(t27)=v(half) rise=1
  meas tran arrival29 when v(t28)=v(half) rise=1
  meas tran arrival30 when v(t29)=v(half) rise=1
  meas tran arrival31 when v(t30)=v(half) rise=1
  meas tran arrival32 when v(t31)=v(half) rise=1
end
.endc

.end
