.subckt delay_stage IN OUT VBN VBP VDD VSS PD

* FIRST INVERTER (falling output)
XP1S SP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ starve, W*L=8.4 for under 1% current sigma; off in power-down. The stage's devices are 1.4 times their first sizes, at the same current density, so the drawn wiring leaves the LSB and its drift law where they were
XP1 MID IN SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ switch, lvt for headroom at ss, -20 C, 1.71 V; L = 0.35 is the kit's shortest lvt PMOS, and half the hvt width keeps the gate area and so the tap load
XN1 MID IN SN1 VSS sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ switch, well above minimum width because switch Vt sets most of the delay spread
XN1S SN1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ starve, W*L=2.8 for under 1% current sigma
XM1PD MID PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds MID low in power-down, when the PMOS starving devices are off; minimum for load

* SECOND INVERTER (rising output)
XP2S SP2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ starve, as XP1S
XP2 OUT MID SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.18 l=0.35 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ switch, as XP1
XN2 OUT MID SN2 VSS sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ switch, as XN1
XN2S SN2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ starve, as XN1S
XO2PD OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tap low in power-down, as XM1PD

.ends delay_stage
