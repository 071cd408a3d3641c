.subckt top VDD VSS A B
Cwlaunched launched VSS 14.7f $ 130 um
Cwq3 q3 VSS 3.2f
.ends top
