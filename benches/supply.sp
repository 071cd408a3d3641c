Ulltick supply current in power-down and idle
.include ../cells/bias_core.spice
.include ../cells/ota5t.spice
.include ../cells/delay_stage.spice
.include ../cells/delay_line.spice
.include ../cells/sampler.spice

* SUPPLY AND CONTROLS
vvdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
rpd pd_source pd 50
varm arm_source 0 pwl(0 0 2.6u 0 2.6001u {vdd})
rarm arm_source arm 50
vstart start_source 0 0
rstart start_source start 50
vstop stop_source 0 0
rstop stop_source stop 50

* MACRO ANALOG PART
xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xline vdd 0 pd arm start itotal launched t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line
xsampler vdd 0 arm stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 sampler
cwire_launched launched 0 5f
cwire_hit hit 0 5f

.tran 1n 4u
.meas tran pd_current_ua avg par('-i(vvdd)*1e6') from=1.5u to=2u
.meas tran active_current_ua avg par('-i(vvdd)*1e6') from=3.5u to=4u
.end
