.subckt bias_core VDD VSS PD ITOTAL OUT_P GATE_P OUT_N GATE_N

* POWER-DOWN INVERTER
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE, VNEG AND VTRK
xref VDD VSS PD pdb vgp vgn vneg vcas vtrk bias_reference

* CONVERTERS
* Each OTA output and pass gate are separate ports, joined by net name in the parent, so the
* loop bench can open both loops on this cell, schematic or extracted.
xconv_t VDD VSS vtrk vgn pdb vcas OUT_P GATE_P ITOTAL vgp vtrk_converter
xconv_n VDD VSS vneg vgn pdb vcas OUT_N GATE_N ITOTAL vneg_converter

* SUM
* ITOTAL = ITRK + 0.875 INEG + 3 ISQ - 2 I1, about 30 uA at tt. The coefficient that the lvt stage
* needs rises with its own current (+1600 ppm/K at 20 uA to +3500 ppm/K at 50 uA) and falls with
* the supply at a fixed current. The I1 copies taken off the tracking current make the sum rise
* with the supply and the process speed just enough for the two to cancel, and the translinear
* branch, at about +9300 ppm/K, gives the upward bend that the stage has.
xsquare VDD VSS vgn GATE_N vcas pdb ITOTAL square_branch
xsubtract_1 ITOTAL vgn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I1 copy, as the mirror diode
xsubtract_2 ITOTAL vgn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias_core


.subckt bias_reference VDD VSS PD PDB VGP VGN VNEG VCAS VTRK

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
* R1, RT and R4 are series strings of one 7.8 um unit, interdigitated in the layout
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

* VDD TRACKING BRANCH
* A copy of I1 through an hvt PMOS diode gives VDD - |Vgs|, which rises with the supply and the
* process speed. The diode kept the size of the earlier hvt switch; with lvt switches in the line
* it no longer tracks a switch, and the law's weights were chosen with it as it is. An
* lvt follower on a second I1 copy lifts it by one |Vgs| into the common-mode range of ota5t; the
* converter lifts its own feedback node by an identical follower, so the two shifts cancel.
xtrk_sink vtrk_low VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I1 copy, as the mirror diode
xtrk_diode vtrk_low vtrk_low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the size of half the earlier hvt switch, which the law's weights assume
xtrk_source VTRK VGP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ I1 copy, as the pair units
xtrk_follow VSS vtrk_low VTRK VTRK sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift, own n-well; same device as the converter's feedback follower

* CASCODE BIAS
* The small lvt diode runs at a much higher inversion level than the cascodes. At 0.64/1 every
* copy and cascode stays at least 50 mV above Vdsat from ss, -20 C, 1.71 V to ff, 85 C.
xcas_sink VCAS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_diode VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.64 l=1 ad=0.19 as=0.19 pd=1.86 ps=1.86

* POWER-DOWN PARKING
xpark_vgp VGP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_vgn VGN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vcas VCAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vneg VNEG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vmid vmid PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vtrk VTRK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the follower source, minimum strength

.ends bias_reference


.subckt vneg_converter VDD VSS REF BIAS PDB VCAS OUT GATE SUM
xota VDD VSS ineg REF OUT BIAS PDB ota5t

* PASS DEVICE AND R4
* lvt, because OTA_N cannot pull its output below about 0.9 V at ss, -20 C. 8/1 keeps the gate
* small, because OTA_N slews this gate and the Miller capacitor on a 3.4 uA tail after PD release.
xpass ineg GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xr4_11 r4_10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* COMPENSATION
xcc GATE zero sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, half the earlier 14 x 14; 72 degrees at ff_hot on the extracted core
xrz zero ineg VSS sky130_fd_pr__res_high_po_0p35 l=35

* COPY
xcopy cneg GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=1 nf=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.875 INEG
xcascode SUM VCAS cneg VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xpark GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vneg_converter


.subckt vtrk_converter VDD VSS REF BIAS PDB VCAS OUT GATE SUM VGP
* REF is VDD - |Vgs| of the hvt diode, lifted by one lvt follower in bias_reference. The feedback
* node is lifted by an identical follower, so the string carries (VDD - |Vgs|) / RT.
xota VDD VSS fb REF OUT BIAS PDB ota5t
xfb_source fb VGP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ I1 copy, as xtrk_source
xfb_follow VSS itrk fb fb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtrk_follow, own n-well

* PASS DEVICE AND RT
* lvt as in the VNEG converter, since the string voltage is low and the pass device sees most of VDD.
* 32/1 keeps the copy saturated at ff, 85 C with 1.71 V, where the line's VBN leaves about 0.6 V
* for copy and cascode.
xpass itrk GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrt_1 itrk rt_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrt_2 rt_1 rt_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrt_3 rt_2 rt_3 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrt_4 rt_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* COMPENSATION
xcc GATE zero sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz zero itrk VSS sky130_fd_pr__res_high_po_0p35 l=35

* COPY
xcopy ctrk GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcascode SUM VCAS ctrk VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xpark GATE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vtrk_converter


.subckt square_branch VDD VSS VGN GATE_N VCAS PDB SUM
* Four matched lvt PMOS, each in its own n-well tied to its source, so that
* |Vgs,top| + |Vgs,bottom| = |Vgs,follow| + |Vgs,out| and in weak inversion
* ISQ = (I1/2)^2 / (INEG/8) = 2 I1^2 / INEG for each output unit. At 40/1 they run in moderate inversion, which
* leaves ISQ about 14 % under that at tt with a coefficient near +9300 ppm/K.

* STACK
xsink stack_b VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I1/2, half the mirror diode
xstack_top stack_a stack_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L = 1 for less DIBL than at 0.5, which doubled ISQ from ss to ff
xstack_bottom stack_b stack_b stack_a stack_a sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLLOWER
xfollow_source follow GATE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ INEG/8, an eighth of the VNEG pass device
xfollow VSS stack_b follow follow sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUT
xout_1 drain follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ three units, 3 ISQ
xout_2 drain follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_3 drain follow VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode SUM VCAS drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* POWER-DOWN
* The follower source is off with GATE_N parked, so the output gate is parked at VDD. Both stack
* nodes are parked too. With the sink off, stack_b keeps its active level for milliseconds and
* the follower then carries 4 uA from the parked output gate at ss, -20 C, and with stack_b alone
* parked, the bottom diode's drain junction charges the floating stack_a well for microseconds.
xpark follow PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_stack_a stack_a PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_stack_b stack_b PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends square_branch
