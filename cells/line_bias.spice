.subckt line_bias VDD VSS PD ITOTAL GATE_P GATE_N IBIAS OUT_M GATE_M

* POWER-DOWN INVERTER
xpd_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT MIRROR
* Eight units of the OTA tail device, so every unit carries ITOTAL/8, about 3.9 uA at tt.
xin_1 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_2 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_3 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_4 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_5 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_6 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_7 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_8 ITOTAL ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LAW VOLTAGE
* A copy of ITOTAL less copies of ITRK and INEG drops across RX from VDD. Every current here is a
* ratio of res_high_po currents, so the drop keeps the law's temperature dependence but not the
* resistor corner. The ITRK copy takes out most of the supply dependence, which the replica
* brings back through its own gate drive.
xlaw_1 vlaw ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlaw_2 vlaw ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrk_copy_1 vlaw GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.77 l=1 ad=0.51 as=0.51 pd=4.12 ps=4.12 $ two of 1.77/1 beside the 32/1 tracking pass, about ITRK/9
xtrk_copy_2 vlaw GATE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.77 l=1 ad=0.51 as=0.51 pd=4.12 ps=4.12
xneg_copy vlaw GATE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ 0.55/1 beside the 8/1 VNEG pass

xrx_1 VDD rx_1 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_2 rx_1 rx_2 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_3 rx_2 rx_3 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_4 rx_3 rx_4 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_5 rx_4 rx_5 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_6 rx_5 rx_6 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_7 rx_6 rx_7 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_8 rx_7 rx_8 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_9 rx_8 rx_9 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_10 rx_9 rx_10 VSS sky130_fd_pr__res_high_po_0p35 l=7.8
xrx_11 rx_10 vlaw VSS sky130_fd_pr__res_high_po_0p35 l=3.9 $ half a unit sets the line current for the typical LSB

* SWITCH REPLICA
* Twenty of the line's lvt PMOS switches in series, gates on VSS, so the replica conducts as the
* switches do over process, supply and temperature.
xrep_1 rep_1 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_2 rep_2 VSS rep_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_3 rep_3 VSS rep_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_4 rep_4 VSS rep_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_5 rep_5 VSS rep_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_6 rep_6 VSS rep_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_7 rep_7 VSS rep_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_8 rep_8 VSS rep_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_9 rep_9 VSS rep_8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_10 rep_10 VSS rep_9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_11 rep_11 VSS rep_10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_12 rep_12 VSS rep_11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_13 rep_13 VSS rep_12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_14 rep_14 VSS rep_13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_15 rep_15 VSS rep_14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_16 rep_16 VSS rep_15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_17 rep_17 VSS rep_16 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_18 rep_18 VSS rep_17 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_19 rep_19 VSS rep_18 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_20 replica VSS rep_19 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CONVERTER
* The OTA holds the replica's drain at the law voltage, so the replica carries the law voltage
* times the switches' conductance. The OTA cannot swing low enough for an NMOS pass gate, so it
* drives a PMOS whose current the pass device mirrors, and its inputs are swapped for that inversion.
xota VDD VSS vlaw replica OUT_M ITOTAL pdb line_ota
xdrive drive GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_d drive drive VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pass device, 1:1
xpass replica drive VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc GATE_M zero sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz zero VDD VSS sky130_fd_pr__res_high_po_0p35 l=7.8

* OUTPUT
* Nine copies of the drive device carry the replica current to the line.
xout_1 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_2 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_3 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_4 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_5 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_6 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_7 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_8 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_9 IBIAS GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WAKE BOOST ON GATE_M
* GATE_M rests at VDD in power-down, and the OTA's small tail would take about 150 ns at ss, -20 C
* to slew the compensation capacitor down to the drive device's threshold. A copy of the drive
* device is compared with about ITOTAL/32, and until the copy wins an NMOS pulls GATE_M down. The
* drive current's ratio to ITOTAL spreads about two to one over process, supply and the resistor
* corner, so the trip sits at half or less of the drive current and the boost is firmly off
* once the loop has settled. The loop settles the rest from the drive device's threshold.
xsense sense GATE_M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdrive
xsense_sink sense ITOTAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about ITOTAL/32, half or less of the drive current at every corner
xboost_inv_p boost sense VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt stays off with sense a little below VDD
xboost_inv_n boost sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboost GATE_M boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN PARKING
xpark_sense sense pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_gate GATE_M pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_drive drive PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cwvlaw vlaw VSS 5f
Cwreplica replica VSS 5f
Cwdrive drive VSS 5f
Cwibias IBIAS VSS 20f
.ends line_bias


.subckt line_ota VDD VSS INP INN OUT BIAS PDB $ INP drives the mirror diode side

* INPUT PAIR
* Long and narrow, so the pair runs in strong inversion. Its gm is then a fraction of a
* weak-inversion pair's at the same tail, which lets a small compensation capacitor slew fast at wake-up, and its
* gate-drain capacitance loads the replica node little.
xpair_p mirror INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_n OUT INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOAD MIRROR
xload_d mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_o OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
xtail tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one input unit, ITOTAL/8

* POWER-DOWN
xpark_load mirror PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends line_ota
