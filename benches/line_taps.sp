Ulltick delay line tap delays

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 30u
VPD PD 0 0

* ARM, THEN ONE START EDGE THROUGH 50 OHM
VARM ARM 0 PWL(0 0 0.5n 0 0.6n {vdd})
VSTART START_SOURCE 0 PWL(0 0 1n 0 1.1n {vdd})
RSTART START_SOURCE START 50

XLINE VDD VSS PD ARM START IBIAS LAUNCHED T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 delay_line

* TAP FLIP-FLOPS AS LOADS
XLOAD0 VSS T0 VSS VSS VDD VDD LOAD_Q0 sky130_fd_sc_hd__dfxtp_1
XLOAD1 VSS T1 VSS VSS VDD VDD LOAD_Q1 sky130_fd_sc_hd__dfxtp_1
XLOAD2 VSS T2 VSS VSS VDD VDD LOAD_Q2 sky130_fd_sc_hd__dfxtp_1
XLOAD3 VSS T3 VSS VSS VDD VDD LOAD_Q3 sky130_fd_sc_hd__dfxtp_1
XLOAD4 VSS T4 VSS VSS VDD VDD LOAD_Q4 sky130_fd_sc_hd__dfxtp_1
XLOAD5 VSS T5 VSS VSS VDD VDD LOAD_Q5 sky130_fd_sc_hd__dfxtp_1
XLOAD6 VSS T6 VSS VSS VDD VDD LOAD_Q6 sky130_fd_sc_hd__dfxtp_1
XLOAD7 VSS T7 VSS VSS VDD VDD LOAD_Q7 sky130_fd_sc_hd__dfxtp_1
XLOAD8 VSS T8 VSS VSS VDD VDD LOAD_Q8 sky130_fd_sc_hd__dfxtp_1
XLOAD9 VSS T9 VSS VSS VDD VDD LOAD_Q9 sky130_fd_sc_hd__dfxtp_1
XLOAD10 VSS T10 VSS VSS VDD VDD LOAD_Q10 sky130_fd_sc_hd__dfxtp_1
XLOAD11 VSS T11 VSS VSS VDD VDD LOAD_Q11 sky130_fd_sc_hd__dfxtp_1
XLOAD12 VSS T12 VSS VSS VDD VDD LOAD_Q12 sky130_fd_sc_hd__dfxtp_1
XLOAD13 VSS T13 VSS VSS VDD VDD LOAD_Q13 sky130_fd_sc_hd__dfxtp_1
XLOAD14 VSS T14 VSS VSS VDD VDD LOAD_Q14 sky130_fd_sc_hd__dfxtp_1
XLOAD15 VSS T15 VSS VSS VDD VDD LOAD_Q15 sky130_fd_sc_hd__dfxtp_1
XLOAD16 VSS T16 VSS VSS VDD VDD LOAD_Q16 sky130_fd_sc_hd__dfxtp_1
XLOAD17 VSS T17 VSS VSS VDD VDD LOAD_Q17 sky130_fd_sc_hd__dfxtp_1
XLOAD18 VSS T18 VSS VSS VDD VDD LOAD_Q18 sky130_fd_sc_hd__dfxtp_1
XLOAD19 VSS T19 VSS VSS VDD VDD LOAD_Q19 sky130_fd_sc_hd__dfxtp_1
XLOAD20 VSS T20 VSS VSS VDD VDD LOAD_Q20 sky130_fd_sc_hd__dfxtp_1
XLOAD21 VSS T21 VSS VSS VDD VDD LOAD_Q21 sky130_fd_sc_hd__dfxtp_1
XLOAD22 VSS T22 VSS VSS VDD VDD LOAD_Q22 sky130_fd_sc_hd__dfxtp_1
XLOAD23 VSS T23 VSS VSS VDD VDD LOAD_Q23 sky130_fd_sc_hd__dfxtp_1
XLOAD24 VSS T24 VSS VSS VDD VDD LOAD_Q24 sky130_fd_sc_hd__dfxtp_1
XLOAD25 VSS T25 VSS VSS VDD VDD LOAD_Q25 sky130_fd_sc_hd__dfxtp_1
XLOAD26 VSS T26 VSS VSS VDD VDD LOAD_Q26 sky130_fd_sc_hd__dfxtp_1
XLOAD27 VSS T27 VSS VSS VDD VDD LOAD_Q27 sky130_fd_sc_hd__dfxtp_1
XLOAD28 VSS T28 VSS VSS VDD VDD LOAD_Q28 sky130_fd_sc_hd__dfxtp_1
XLOAD29 VSS T29 VSS VSS VDD VDD LOAD_Q29 sky130_fd_sc_hd__dfxtp_1
XLOAD30 VSS T30 VSS VSS VDD VDD LOAD_Q30 sky130_fd_sc_hd__dfxtp_1
XLOAD31 VSS T31 VSS VSS VDD VDD LOAD_Q31 sky130_fd_sc_hd__dfxtp_1

.options klu
.control
save v(vdd) v(xline.line_in) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
tran 2p 12.5n 0 10p
let half=v(vdd)[0]/2

meas tran arrival0 when v(xline.line_in)=$&half rise=1
meas tran arrival1 when v(t0)=$&half rise=1
meas tran arrival2 when v(t1)=$&half rise=1
meas tran arrival3 when v(t2)=$&half rise=1
meas tran arrival4 when v(t3)=$&half rise=1
meas tran arrival5 when v(t4)=$&half rise=1
meas tran arrival6 when v(t5)=$&half rise=1
meas tran arrival7 when v(t6)=$&half rise=1
meas tran arrival8 when v(t7)=$&half rise=1
meas tran arrival9 when v(t8)=$&half rise=1
meas tran arrival10 when v(t9)=$&half rise=1
meas tran arrival11 when v(t10)=$&half rise=1
meas tran arrival12 when v(t11)=$&half rise=1
meas tran arrival13 when v(t12)=$&half rise=1
meas tran arrival14 when v(t13)=$&half rise=1
meas tran arrival15 when v(t14)=$&half rise=1
meas tran arrival16 when v(t15)=$&half rise=1
meas tran arrival17 when v(t16)=$&half rise=1
meas tran arrival18 when v(t17)=$&half rise=1
meas tran arrival19 when v(t18)=$&half rise=1
meas tran arrival20 when v(t19)=$&half rise=1
meas tran arrival21 when v(t20)=$&half rise=1
meas tran arrival22 when v(t21)=$&half rise=1
meas tran arrival23 when v(t22)=$&half rise=1
meas tran arrival24 when v(t23)=$&half rise=1
meas tran arrival25 when v(t24)=$&half rise=1
meas tran arrival26 when v(t25)=$&half rise=1
meas tran arrival27 when v(t26)=$&half rise=1
meas tran arrival28 when v(t27)=$&half rise=1
meas tran arrival29 when v(t28)=$&half rise=1
meas tran arrival30 when v(t29)=$&half rise=1
meas tran arrival31 when v(t30)=$&half rise=1
meas tran arrival32 when v(t31)=$&half rise=1
.endc

.end
