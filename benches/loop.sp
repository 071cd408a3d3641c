Ulltick bias: phase margin of the tracking, VNEG and line-bias converter loops

* Every converter is opened between OTA output and pass gate by a series voltage probe and a
* shunt current probe (Middlebrook's double injection), one AC run for each probe.

vdd vdd 0 {vdd}
vpd pd 0 0

* BIAS CORE
* Both loops are opened between the cell's OTA output and pass gate ports, so the bench runs
* unchanged on the schematic and on the extracted cell.
xbias vdd 0 pd itotal out_p gate_p out_n gate_n bias_core
xlinebias vdd 0 pd itotal gate_p gate_n ibias out_m gate_m line_bias

* PROBES
vinj_p gate_p out_p dc 0 ac 0
iinj_p 0 out_p dc 0 ac 0
vinj_n gate_n out_n dc 0 ac 0
iinj_n 0 out_n dc 0 ac 0
vinj_m gate_m out_m dc 0 ac 0
iinj_m 0 out_m dc 0 ac 0

* LINE AS LOAD
vstart start 0 0
varm arm 0 0
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line

.control
save v(out_p) v(gate_p) i(vinj_p) v(out_n) v(gate_n) i(vinj_n) v(out_m) v(gate_m) i(vinj_m)

alter @vinj_p[acmag] = 1
ac dec 40 1k 10g
alter @vinj_p[acmag] = 0
alter @iinj_p[acmag] = 1
ac dec 40 1k 10g
alter @iinj_p[acmag] = 0
alter @vinj_n[acmag] = 1
ac dec 40 1k 10g
alter @vinj_n[acmag] = 0
alter @iinj_n[acmag] = 1
ac dec 40 1k 10g
alter @iinj_n[acmag] = 0
alter @vinj_m[acmag] = 1
ac dec 40 1k 10g
alter @vinj_m[acmag] = 0
alter @iinj_m[acmag] = 1
ac dec 40 1k 10g

* LOOP GAINS
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage ratio across the series probe and Ti
* the ratio of the injected current split between OTA output and pass gate
let tv_p = -ac1.v(out_p) / ac1.v(gate_p)
let into_gate_p = -ac2.i(vinj_p)
let ti_p = (1 - into_gate_p) / into_gate_p
let loop_p = (tv_p * ti_p - 1) / (tv_p + ti_p + 2)
let tv_n = -ac3.v(out_n) / ac3.v(gate_n)
let into_gate_n = -ac4.i(vinj_n)
let ti_n = (1 - into_gate_n) / into_gate_n
let loop_n = (tv_n * ti_n - 1) / (tv_n + ti_n + 2)
let tv_m = -ac5.v(out_m) / ac5.v(gate_m)
let into_gate_m = -ac6.i(vinj_m)
let ti_m = (1 - into_gate_m) / into_gate_m
let loop_m = (tv_m * ti_m - 1) / (tv_m + ti_m + 2)
let gain_p_db = db(loop_p)
let gain_n_db = db(loop_n)
let phase_p = cph(loop_p) * 180 / pi
let phase_n = cph(loop_n) * 180 / pi
let gain_m_db = db(loop_m)
let phase_m = cph(loop_m) * 180 / pi

* PHASE MARGINS
meas ac dc_gain_pos_db find gain_p_db at=1k
meas ac dc_gain_neg_db find gain_n_db at=1k
meas ac unity_pos_hz when gain_p_db=0 fall=1
meas ac unity_neg_hz when gain_n_db=0 fall=1
meas ac phase_pos find phase_p when gain_p_db=0 fall=1
meas ac phase_neg find phase_n when gain_n_db=0 fall=1
meas ac dc_gain_line_db find gain_m_db at=1k
meas ac unity_line_hz when gain_m_db=0 fall=1
meas ac phase_line find phase_m when gain_m_db=0 fall=1
let pm_pos_deg = 180 + phase_pos
let pm_neg_deg = 180 + phase_neg
let pm_line_deg = 180 + phase_line
print pm_pos_deg pm_neg_deg pm_line_deg
.endc

.end
