.subckt delay_line VDD VSS PD ARM START IBIAS LAUNCHED T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31

* POWER-DOWN INVERTER
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, hvt for power-down leakage; the footers take a few hundred ps to turn on
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* RAIL GENERATOR
* The diode nodes are the rails (IBIAS is VBN), with no switch between diode and stages, because a
* pass gate there turns off near mid-rail at ss, -20 C. Power-down opens a footer under each NMOS
* and a header over the PMOS diode, so both rails can be forced to VDD with no DC path: the NMOS
* starving devices stay on, the PMOS ones turn off, and a small device in each stage holds every
* inner node and tap low, whatever the line held when PD rose.
XND IBIAS IBIAS FOOT_N VSS sky130_fd_pr__nfet_01v8 w=1.58 l=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ 30 uA in, 53 uA per starving NMOS (w=2.8) for a 250 to 280 ps tap
XNM VBP IBIAS FOOT_M VSS sky130_fd_pr__nfet_01v8 w=1.58 l=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ 1:1 copy, VBP branch 30 uA
XPD VBP VBP HEAD VDD sky130_fd_pr__pfet_01v8 w=4.74 l=1 ad=1.3746 as=1.3746 pd=10.06 ps=10.06 $ 30 uA in, 53 uA per starving PMOS (w=8.4)

XFOOT_N FOOT_N PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ footer, about 2 mV at 30 uA, so the copy ratio barely moves
XFOOT_M FOOT_M PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same footer on the copy keeps the two NMOS matched
XHEAD HEAD PD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ header, about 3 mV at 30 uA

XVBN_UP IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VBN to VDD in power-down; hvt for leakage into the diode while active
XVBP_UP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VBP to VDD in power-down, so the PMOS starving devices are off and the lvt switches carry no leakage path; hvt as XVBN_UP

* WAKE BOOST ON VBP
* After PD falls, only the 30 uA copy pulls the 5 pF of VBP down. A copy of IBIAS six times
* larger joins it while VBP stands well above the level that IBIAS asks for. SENSE compares a
* replica of the PMOS diode, gated by VBP, with a small copy of IBIAS. At the operating point the
* replica can source about 1.5 times what the copy sinks (narrow-width effects, since W/L alone
* gives 1.06), so SENSE rests near VDD and BOOST is off. The trip point follows IBIAS, so the
* boost ends by itself with VBP some 40 to 150 mV above its level, and the diode settles the rest.
* In power-down VBP is at VDD, which turns the replica off, and the boost hangs from the copy's
* footer, so neither adds a DC path.
XSP SENSE VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same device and length as XPD, so the trip point tracks the diode; width sets the 1.5 ratio
XSN SENSE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=4 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 0.1 of XNM, 3 uA; long, because the copy must stay small
XBOOSTP BOOST SENSE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; hvt, so SENSE just below VDD leaves it off
XBOOSTN BOOST SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNB_SW VBP BOOST NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, well below the copy's resistance at 180 uA
XNB NB IBIAS FOOT_M VSS sky130_fd_pr__nfet_01v8 w=9.48 l=1 ad=2.7492 as=2.7492 pd=19.54 ps=19.54 $ 6 times XNM, 180 uA while the boost is on

* LAUNCH FLOP
XLAUNCH START ARM ARM VSS VSS VDD VDD LAUNCHED sky130_fd_sc_hd__dfrtp_1

* START SKEW
* Drawn, the STOP tree takes about 190 ps more than the dummy stage that stands against it
* (parasitics of the tree's wires and of the kit cells). Two of the tree's own buffers give it
* back in the START path and follow the tree over the corners.
XSKEW1 LAUNCHED VSS VSS VDD VDD SKEW sky130_fd_sc_hd__clkbuf_4
XSKEW2 SKEW VSS VSS VDD VDD LINE_START sky130_fd_sc_hd__clkbuf_4

* DUMMY STAGE AT THE INPUT
* LINE_IN carries a dummy flop D input so stage 1 sees the same load as every other tap.
XDUMMY_IN LINE_START LINE_IN IBIAS VBP VDD VSS PD delay_stage
XLOAD_IN VSS LINE_IN VSS VSS VDD VDD LOAD_IN_Q sky130_fd_sc_hd__dfxtp_1 $ clock held low

* STAGES 1 TO 32
X1 LINE_IN T0 IBIAS VBP VDD VSS PD delay_stage
X2 T0 T1 IBIAS VBP VDD VSS PD delay_stage
X3 T1 T2 IBIAS VBP VDD VSS PD delay_stage
X4 T2 T3 IBIAS VBP VDD VSS PD delay_stage
X5 T3 T4 IBIAS VBP VDD VSS PD delay_stage
X6 T4 T5 IBIAS VBP VDD VSS PD delay_stage
X7 T5 T6 IBIAS VBP VDD VSS PD delay_stage
X8 T6 T7 IBIAS VBP VDD VSS PD delay_stage
X9 T7 T8 IBIAS VBP VDD VSS PD delay_stage
X10 T8 T9 IBIAS VBP VDD VSS PD delay_stage
X11 T9 T10 IBIAS VBP VDD VSS PD delay_stage
X12 T10 T11 IBIAS VBP VDD VSS PD delay_stage
X13 T11 T12 IBIAS VBP VDD VSS PD delay_stage
X14 T12 T13 IBIAS VBP VDD VSS PD delay_stage
X15 T13 T14 IBIAS VBP VDD VSS PD delay_stage
X16 T14 T15 IBIAS VBP VDD VSS PD delay_stage
X17 T15 T16 IBIAS VBP VDD VSS PD delay_stage
X18 T16 T17 IBIAS VBP VDD VSS PD delay_stage
X19 T17 T18 IBIAS VBP VDD VSS PD delay_stage
X20 T18 T19 IBIAS VBP VDD VSS PD delay_stage
X21 T19 T20 IBIAS VBP VDD VSS PD delay_stage
X22 T20 T21 IBIAS VBP VDD VSS PD delay_stage
X23 T21 T22 IBIAS VBP VDD VSS PD delay_stage
X24 T22 T23 IBIAS VBP VDD VSS PD delay_stage
X25 T23 T24 IBIAS VBP VDD VSS PD delay_stage
X26 T24 T25 IBIAS VBP VDD VSS PD delay_stage
X27 T25 T26 IBIAS VBP VDD VSS PD delay_stage
X28 T26 T27 IBIAS VBP VDD VSS PD delay_stage
X29 T27 T28 IBIAS VBP VDD VSS PD delay_stage
X30 T28 T29 IBIAS VBP VDD VSS PD delay_stage
X31 T29 T30 IBIAS VBP VDD VSS PD delay_stage
X32 T30 T31 IBIAS VBP VDD VSS PD delay_stage

* DUMMY STAGE AT THE OUTPUT
XDUMMY_OUT T31 LINE_END IBIAS VBP VDD VSS PD delay_stage

.ends delay_line
