Ulltick supply current in power-down and idle
.include ../cells/bias_core.spice
.include ../cells/ota5t.spice
.include ../cells/line_bias.spice
.include ../cells/delay_stage.spice
.include ../cells/delay_line.spice
.include ../cells/sampler.spice

* Gear integration, because trapezoidal ringing shows on the supply current at a 1 ns step
.option method=gear
.options klu

* SUPPLY AND CONTROLS
vvdd vdd 0 {vdd}
* The operating point can leave flip-flop latches at mid-rail, so both power-down currents are
* taken after a transient entry. Active from 1 us, with one STOP at 1.8 us that clocks every tap
* flip-flop to a known state; power-down from idle at 3 us; active again from 4.5 us, a START at
* 5.6 us, and power-down at 5.7 us while the line holds the launched step. ARM falls 1 ns after
* PD, as the control clears it.
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 3u 0 3.0001u {vdd} 4.5u {vdd} 4.5001u 0 5.7u 0 5.7001u {vdd})
rpd pd_source pd 50
varm arm_source 0 pwl(0 0 1.6u 0 1.6001u {vdd} 3.001u {vdd} 3.0011u 0 5.1u 0 5.1001u {vdd} 5.701u {vdd} 5.7011u 0)
rarm arm_source arm 50
vstart start_source 0 pwl(0 0 5.6u 0 5.6001u {vdd})
rstart start_source start 50
vstop stop_source 0 pwl(0 0 1.8u 0 1.8001u {vdd} 1.81u {vdd} 1.8101u 0)
rstop stop_source stop 50

* MACRO ANALOG PART
xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xlinebias vdd 0 pd itotal gpos gneg ibias gline gline line_bias
xline vdd 0 pd arm start ibias launched t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line
xsampler vdd 0 arm stop t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 sampler
cwire_launched launched 0 5f
cwire_hit hit 0 5f

* A 10 ns step cap speeds up the long settled stretches. The window means stay within 0.6 % of
* those with a 1 ns cap.
.tran 1n 7.2u 0 10n
.meas tran active_current_ua avg par('-i(vvdd)*1e6') from=2.5u to=3u
.meas tran pd_idle_ua avg par('-i(vvdd)*1e6') from=4u to=4.5u
.meas tran pd_launched_ua avg par('-i(vvdd)*1e6') from=6.7u to=7.2u
.meas tran pd_current_ua param='max(pd_idle_ua, pd_launched_ua)'
.end
