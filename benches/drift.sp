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

* TAP FLIP-FLOP LOADS
xload0 0 t0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xload1 0 t1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xload2 0 t2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xload3 0 t3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xload4 0 t4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xload5 0 t5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xload6 0 t6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xload7 0 t7 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xload8 0 t8 0 0 vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xload9 0 t9 0 0 vdd vdd q9 sky130_fd_sc_hd__dfxtp_1
xload10 0 t10 0 0 vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
xload11 0 t11 0 0 vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
xload12 0 t12 0 0 vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
xload13 0 t13 0 0 vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
xload14 0 t14 0 0 vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
xload15 0 t15 0 0 vdd vdd q15 sky130_fd_sc_hd__dfxtp_1
xload16 0 t16 0 0 vdd vdd q16 sky130_fd_sc_hd__dfxtp_1
xload17 0 t17 0 0 vdd vdd q17 sky130_fd_sc_hd__dfxtp_1
xload18 0 t18 0 0 vdd vdd q18 sky130_fd_sc_hd__dfxtp_1
xload19 0 t19 0 0 vdd vdd q19 sky130_fd_sc_hd__dfxtp_1
xload20 0 t20 0 0 vdd vdd q20 sky130_fd_sc_hd__dfxtp_1
xload21 0 t21 0 0 vdd vdd q21 sky130_fd_sc_hd__dfxtp_1
xload22 0 t22 0 0 vdd vdd q22 sky130_fd_sc_hd__dfxtp_1
xload23 0 t23 0 0 vdd vdd q23 sky130_fd_sc_hd__dfxtp_1
xload24 0 t24 0 0 vdd vdd q24 sky130_fd_sc_hd__dfxtp_1
xload25 0 t25 0 0 vdd vdd q25 sky130_fd_sc_hd__dfxtp_1
xload26 0 t26 0 0 vdd vdd q26 sky130_fd_sc_hd__dfxtp_1
xload27 0 t27 0 0 vdd vdd q27 sky130_fd_sc_hd__dfxtp_1
xload28 0 t28 0 0 vdd vdd q28 sky130_fd_sc_hd__dfxtp_1
xload29 0 t29 0 0 vdd vdd q29 sky130_fd_sc_hd__dfxtp_1
xload30 0 t30 0 0 vdd vdd q30 sky130_fd_sc_hd__dfxtp_1
xload31 0 t31 0 0 vdd vdd q31 sky130_fd_sc_hd__dfxtp_1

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
