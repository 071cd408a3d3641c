.subckt ota5t VDD VSS INP INN OUT BIAS PDB $ INP drives the mirror diode side

* INPUT PAIR
* weak inversion (IC about 0.5) for gm and a low VGS; the converters hold the inputs at 0.85 to 1.43 V
* (VNEG) and 1.36 to 1.58 V (tracking) over ss, -20 C, 1.71 V to ff, 85 C, 1.89 V
xpair_p mirror INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_n OUT INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOAD MIRROR
* lvt keeps the diode node high enough for the pair at a 1.58 V common mode
xload_d mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_o OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
* same size as the reference NMOS diode, so the tail is a 1:1 copy of I1
xtail tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* POWER-DOWN
xpark_load mirror PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota5t
