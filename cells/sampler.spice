.subckt sampler VDD VSS ARM STOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 HIT Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31

* STOP FLOP
XSTOP STOP ARM ARM VSS VSS VDD VDD HIT sky130_fd_sc_hd__dfrtp_1

* STOP TREE
* Three levels of clkbuf_4 (fanout 2, 4, 4). The tree delay stands against the input dummy stage
* plus the tap setup time, which sets the zero-interval transition at one LSB.
XTREE1 HIT VSS VSS VDD VDD CLOCK1 sky130_fd_sc_hd__clkbuf_4

XTREE2_0 CLOCK1 VSS VSS VDD VDD CLOCK2_0 sky130_fd_sc_hd__clkbuf_4
XTREE2_1 CLOCK1 VSS VSS VDD VDD CLOCK2_1 sky130_fd_sc_hd__clkbuf_4

XTREE3_0 CLOCK2_0 VSS VSS VDD VDD CLOCK3_0 sky130_fd_sc_hd__clkbuf_4
XTREE3_1 CLOCK2_0 VSS VSS VDD VDD CLOCK3_1 sky130_fd_sc_hd__clkbuf_4
XTREE3_2 CLOCK2_0 VSS VSS VDD VDD CLOCK3_2 sky130_fd_sc_hd__clkbuf_4
XTREE3_3 CLOCK2_0 VSS VSS VDD VDD CLOCK3_3 sky130_fd_sc_hd__clkbuf_4
XTREE3_4 CLOCK2_1 VSS VSS VDD VDD CLOCK3_4 sky130_fd_sc_hd__clkbuf_4
XTREE3_5 CLOCK2_1 VSS VSS VDD VDD CLOCK3_5 sky130_fd_sc_hd__clkbuf_4
XTREE3_6 CLOCK2_1 VSS VSS VDD VDD CLOCK3_6 sky130_fd_sc_hd__clkbuf_4
XTREE3_7 CLOCK2_1 VSS VSS VDD VDD CLOCK3_7 sky130_fd_sc_hd__clkbuf_4

* TAP FLIP-FLOPS
XTAP0 CLOCK3_0 T0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1
XTAP1 CLOCK3_0 T1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1
XTAP2 CLOCK3_0 T2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1
XTAP3 CLOCK3_0 T3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1
XTAP4 CLOCK3_1 T4 VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfxtp_1
XTAP5 CLOCK3_1 T5 VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfxtp_1
XTAP6 CLOCK3_1 T6 VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfxtp_1
XTAP7 CLOCK3_1 T7 VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfxtp_1
XTAP8 CLOCK3_2 T8 VSS VSS VDD VDD Q8 sky130_fd_sc_hd__dfxtp_1
XTAP9 CLOCK3_2 T9 VSS VSS VDD VDD Q9 sky130_fd_sc_hd__dfxtp_1
XTAP10 CLOCK3_2 T10 VSS VSS VDD VDD Q10 sky130_fd_sc_hd__dfxtp_1
XTAP11 CLOCK3_2 T11 VSS VSS VDD VDD Q11 sky130_fd_sc_hd__dfxtp_1
XTAP12 CLOCK3_3 T12 VSS VSS VDD VDD Q12 sky130_fd_sc_hd__dfxtp_1
XTAP13 CLOCK3_3 T13 VSS VSS VDD VDD Q13 sky130_fd_sc_hd__dfxtp_1
XTAP14 CLOCK3_3 T14 VSS VSS VDD VDD Q14 sky130_fd_sc_hd__dfxtp_1
XTAP15 CLOCK3_3 T15 VSS VSS VDD VDD Q15 sky130_fd_sc_hd__dfxtp_1
XTAP16 CLOCK3_4 T16 VSS VSS VDD VDD Q16 sky130_fd_sc_hd__dfxtp_1
XTAP17 CLOCK3_4 T17 VSS VSS VDD VDD Q17 sky130_fd_sc_hd__dfxtp_1
XTAP18 CLOCK3_4 T18 VSS VSS VDD VDD Q18 sky130_fd_sc_hd__dfxtp_1
XTAP19 CLOCK3_4 T19 VSS VSS VDD VDD Q19 sky130_fd_sc_hd__dfxtp_1
XTAP20 CLOCK3_5 T20 VSS VSS VDD VDD Q20 sky130_fd_sc_hd__dfxtp_1
XTAP21 CLOCK3_5 T21 VSS VSS VDD VDD Q21 sky130_fd_sc_hd__dfxtp_1
XTAP22 CLOCK3_5 T22 VSS VSS VDD VDD Q22 sky130_fd_sc_hd__dfxtp_1
XTAP23 CLOCK3_5 T23 VSS VSS VDD VDD Q23 sky130_fd_sc_hd__dfxtp_1
XTAP24 CLOCK3_6 T24 VSS VSS VDD VDD Q24 sky130_fd_sc_hd__dfxtp_1
XTAP25 CLOCK3_6 T25 VSS VSS VDD VDD Q25 sky130_fd_sc_hd__dfxtp_1
XTAP26 CLOCK3_6 T26 VSS VSS VDD VDD Q26 sky130_fd_sc_hd__dfxtp_1
XTAP27 CLOCK3_6 T27 VSS VSS VDD VDD Q27 sky130_fd_sc_hd__dfxtp_1
XTAP28 CLOCK3_7 T28 VSS VSS VDD VDD Q28 sky130_fd_sc_hd__dfxtp_1
XTAP29 CLOCK3_7 T29 VSS VSS VDD VDD Q29 sky130_fd_sc_hd__dfxtp_1
XTAP30 CLOCK3_7 T30 VSS VSS VDD VDD Q30 sky130_fd_sc_hd__dfxtp_1
XTAP31 CLOCK3_7 T31 VSS VSS VDD VDD Q31 sky130_fd_sc_hd__dfxtp_1

.ends sampler
