Ulltick jitter estimate: noise of one delay stage and of ITOTAL

* No klu in this deck, because KLU breaks .noise.

vdd vdd 0 {vdd}
vpd pd 0 0

* BIAS CORE INTO THE LINE
xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
xlinebias vdd 0 pd itotal gpos gneg line_out gline gline line_bias
vmeter line_out ibias 0
vstart start 0 0
varm arm 0 0
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line

* ITOTAL AS A VOLTAGE
* .noise takes a voltage output, so a 1 V/A transresistance reads the meter. It only observes.
hsense itotal_sense 0 vmeter 1

* STAGE HELD AT MID-SWING
* Biased from the line's own rails and loaded as a tap (next stage, flip-flop D input, wire). A
* servo sets the input so that the output sits at VDD/2. Its filter pole is at 0.16 uHz, so the
* loop is open over the whole noise sweep.
vhalf hold_target 0 {vdd/2}
rservo hold_out hold_filtered 1meg
cservo hold_filtered 0 1
vin hold_base 0 0 ac 1
eservo hold_in hold_base hold_target hold_filtered 1000
xhold hold_in hold_out ibias xline.vbp vdd 0 0 delay_stage
xhold_next hold_out hold_next ibias xline.vbp vdd 0 0 delay_stage
xhold_load 0 hold_out 0 0 vdd vdd hold_q sky130_fd_sc_hd__dfxtp_1
cwire_hold hold_out 0 2f

* SAME STAGE SWITCHING
* A stage of its own drives it, so its input edge is a tap edge.
vedge edge_source 0 pwl(0 0 1n 0 1.1n {vdd})
redge edge_source edge 50
xdrive edge edge_in ibias xline.vbp vdd 0 0 delay_stage
xedge edge_in edge_out ibias xline.vbp vdd 0 0 delay_stage
xedge_next edge_out edge_next ibias xline.vbp vdd 0 0 delay_stage
xedge_load 0 edge_out 0 0 vdd vdd edge_q sky130_fd_sc_hd__dfxtp_1
cwire_drive edge_in 0 2f
cwire_edge edge_out 0 2f

* POLY RESISTOR NOISE
* One res_high_po unit of the core on a current source. tdc.post holds its noise to 4kTR.
iunit 0 unit dc 10u ac 1
xunit unit 0 0 sky130_fd_pr__res_high_po_0p35 l=7.8

.control
save v(vdd) v(hold_in) v(hold_out) v(edge_in) v(edge_out) v(unit) i(vmeter)

* OPERATING POINT
op
let threshold_v = v(hold_in)
let hold_out_v = v(hold_out)
let itotal_a = i(vmeter)
let unit_ohm = v(unit) / 10u
print threshold_v hold_out_v itotal_a unit_ohm

* SLEW AND DELAY
tran 1p 4n 0 2p
let half = v(vdd)[0] / 2
let low = 0.4 * v(vdd)[0]
let high = 0.6 * v(vdd)[0]
meas tran edge_in_s when v(edge_in)=half rise=1
meas tran edge_out_s when v(edge_out)=half rise=1
meas tran edge_low_s when v(edge_out)=low rise=1
meas tran edge_high_s when v(edge_out)=high rise=1
let stage_delay_s = edge_out_s - edge_in_s
let slew_v_per_s = (high - low) / (edge_high_s - edge_low_s)
print stage_delay_s slew_v_per_s

* NOISE SPECTRA
* The node list above would leave .noise with nothing to save, so it is dropped first.
delete all
noise v(hold_out) vin dec 20 1k 100g
setplot noise1
wrdata stage_noise.txt onoise_spectrum
noise v(itotal_sense) vin dec 20 1k 100g
setplot noise3
wrdata itotal_noise.txt onoise_spectrum
noise v(unit) iunit dec 5 1k 1meg
setplot noise5
let unit_noise = onoise_spectrum[0]
print unit_noise
.endc

.end
