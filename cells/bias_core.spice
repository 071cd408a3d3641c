.subckt bias_core VDD VSS PD ITOTAL OUT_P GATE_P OUT_N GATE_N

* POWER-DOWN INVERTER
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE, VPOS AND VNEG
xref VDD VSS PD pdb vgp vgn vpos vneg vcas bias_reference

* CONVERTERS
* Each OTA output and pass gate are separate ports, joined by net name in the parent, so the
* loop bench can open both loops on this cell, schematic or extracted.
xconv_p VDD VSS vpos vgn pdb vcas OUT_P GATE_P ITOTAL vpos_converter
xconv_n VDD VSS vneg vgn pdb vcas OUT_N GATE_N ITOTAL vneg_converter

Cwvgn vgn VSS 10f $ wire estimate
Cwitotal ITOTAL VSS 20f $ wire estimate
.ends bias_core


.subckt bias_reference VDD VSS PD PDB VGP VGN VPOS VNEG VCAS

* DELTA-VGS PAIR
* Unit 16/0.5 runs at IC 0.3 with I1 = 4 uA at tt. The nine units share one n-well at VDD.
* The kit's pfet_01v8 gives a source step of about 97 mV across R1, not Vt ln 8, so R1 is
* sized on that simulated step.
xref_a VGP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b1 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b2 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b3 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b4 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b5 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b6 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b7 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_b8 VGN VGP nr1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* R1, R5, R2 and R4 are series strings of one 7.8 um unit, interdigitated in the layout
xr1_1 VDD r1_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr1_3 r1_2 nr1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* NMOS MIRROR
xref_na VGP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_nb VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
* The long PMOS source has its gate on VGN: fully on while the reference is dead, and down to
* about 0.1 uA once VGN is up. The sense NMOS (a quarter of the mirror diode) then holds su_det
* low, and the injector stops pulling VGP down. PD opens the switch and parks su_det.
xsu_switch su_top PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_source su_det VGN su_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense su_det VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_inject VGP su_det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_park su_det PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VNEG STACK
* Each lvt diode sits in its own n-well tied to its source. 8/1 puts VNEG at 1.17 V at tt and
* 1.46 V at ss, -20 C.
xneg_source VNEG VGP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xneg_top vmid vmid VNEG VNEG sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneg_bottom VSS VSS vmid vmid sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VPOS BRANCH
xpos_source VPOS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr5_1 VPOS r5_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_2 r5_1 r5_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_3 r5_2 r5_3 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_4 r5_3 r5_4 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_5 r5_4 r5_5 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_6 r5_5 r5_6 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_7 r5_6 r5_7 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_8 r5_7 r5_8 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_9 r5_8 r5_9 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_10 r5_9 r5_10 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_11 r5_10 r5_11 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_12 r5_11 r5_12 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_13 r5_12 r5_13 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_14 r5_13 r5_14 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_15 r5_14 r5_15 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_16 r5_15 r5_16 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_17 r5_16 r5_17 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_18 r5_17 r5_18 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_19 r5_18 r5_19 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_20 r5_19 r5_20 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_21 r5_20 r5_21 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_22 r5_21 r5_22 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_23 r5_22 r5_23 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_24 r5_23 r5_24 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_25 r5_24 r5_25 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_26 r5_25 r5_26 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_27 r5_26 r5_27 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_28 r5_27 r5_28 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_29 r5_28 r5_29 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_30 r5_29 r5_30 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_31 r5_30 r5_31 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr5_32 r5_31 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* CASCODE BIAS
* The small lvt diode runs near IC 20 against IC 2 in the cascodes, which holds the copy drains
* 0.3 to 0.4 V below VDD at every corner.
xcas_sink VCAS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_diode VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN PARKING
xpark_vgp VGP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_vgn VGN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vcas VCAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vneg VNEG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vmid vmid PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Cwvgp VGP VSS 10f $ wire estimate
.ends bias_reference


.subckt vpos_converter VDD VSS REF BIAS PDB VCAS OUT GATE SUM
xota VDD VSS ipos REF OUT BIAS PDB ota5t

* PASS DEVICE AND R2
* Three units: the lvt stage needs about 38 uA of a positive-TC current, with INEG a small share
* pfet_01v8 at L = 1 keeps the copy error from the unequal drain voltages near 1 %
xpass ipos GATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr2_1 ipos r2_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr2_3 r2_2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* COMPENSATION
* Miller capacitor with a nulling resistor near 1/gm of the pass device
xcc GATE zero sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrz zero ipos VSS sky130_fd_pr__res_high_po_0p35 l=16

* COPY
xcopy cpos GATE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode SUM VCAS cpos VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

xpark GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vpos_converter


.subckt vneg_converter VDD VSS REF BIAS PDB VCAS OUT GATE SUM
xota VDD VSS ineg REF OUT BIAS PDB ota5t

* PASS DEVICE AND R4
* 40 units leave INEG about a tenth of ITOTAL under the lvt stage
* lvt, because OTA_N cannot pull its output below about 0.9 V at ss, -20 C
xpass ineg GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xr4_1 ineg r4_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_2 r4_1 r4_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_3 r4_2 r4_3 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_4 r4_3 r4_4 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_5 r4_4 r4_5 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_6 r4_5 r4_6 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_7 r4_6 r4_7 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_8 r4_7 r4_8 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_9 r4_8 r4_9 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_10 r4_9 r4_10 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_11 r4_10 r4_11 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_12 r4_11 r4_12 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_13 r4_12 r4_13 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_14 r4_13 r4_14 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_15 r4_14 r4_15 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_16 r4_15 r4_16 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_17 r4_16 r4_17 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_18 r4_17 r4_18 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_19 r4_18 r4_19 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_20 r4_19 r4_20 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_21 r4_20 r4_21 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_22 r4_21 r4_22 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_23 r4_22 r4_23 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_24 r4_23 r4_24 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_25 r4_24 r4_25 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_26 r4_25 r4_26 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_27 r4_26 r4_27 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_28 r4_27 r4_28 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_29 r4_28 r4_29 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_30 r4_29 r4_30 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_31 r4_30 r4_31 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_32 r4_31 r4_32 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_33 r4_32 r4_33 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_34 r4_33 r4_34 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_35 r4_34 r4_35 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_36 r4_35 r4_36 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_37 r4_36 r4_37 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_38 r4_37 r4_38 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_39 r4_38 r4_39 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xr4_40 r4_39 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* COMPENSATION
xcc GATE zero sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz zero ineg VSS sky130_fd_pr__res_high_po_0p35 l=35

* COPY
xcopy cneg GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode SUM VCAS cneg VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xpark GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vneg_converter
