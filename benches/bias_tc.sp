Ulltick bias core: the branches of ITOTAL over temperature, and the stage delay at constant current

.option method=gear

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
rhalf_top vdd half 10meg
rhalf_bottom half 0 10meg

* WHOLE BIAS CORE INTO THE LINE
xbias vdd 0 pd itotal gpos gpos gneg gneg bias_core
vtotal itotal ibias 0

* BRANCHES ONE AT A TIME
* The cell's own reference, converters and translinear branch, each into the line's VBN level.
* The subcircuits exist only in the schematic, so this bench runs with --schematic.
xref vdd 0 pd pdb vgp vgn vneg vcas vtrk bias_reference
xconv_t vdd 0 vtrk vgn pdb vcas gate_t gate_t sum_t vgp vtrk_converter
xconv_n vdd 0 vneg vgn pdb vcas gate_n gate_n sum_n vneg_converter
xsquare vdd 0 vgn gate_n vcas pdb sum_q square_branch
xsubtract sum_s vgn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vitrk sum_t vbn_level 0
visq sum_q vbn_level 0
vi1 vbn_level sum_s 0
vineg sum_n vbn_level 0
vvbn vbn_level 0 0.95

* LINE ON THE BIAS CORE
varm arm 0 pwl(0 0 20n 0 20.1n {vdd})
vstart start_drive 0 pwl(0 0 30n 0 30.1n {vdd})
rstart start_drive start 50
xline vdd 0 pd arm start ibias launched
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 delay_line
xload0 0 t0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xload1 0 t1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xload2 0 t2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xload3 0 t3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xload4 0 t4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xload5 0 t5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xload6 0 t6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xload7 0 t7 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xload8 0 t8 0 0 vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
xload9 0 t9 0 0 vdd vdd q9 sky130_fd_sc_hd__dfxtp_1
xload10 0 t10 0 0 vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
xload11 0 t11 0 0 vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
xload12 0 t12 0 0 vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
xload13 0 t13 0 0 vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
xload14 0 t14 0 0 vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
xload15 0 t15 0 0 vdd vdd q15 sky130_fd_sc_hd__dfxtp_1
xload16 0 t16 0 0 vdd vdd q16 sky130_fd_sc_hd__dfxtp_1
xload17 0 t17 0 0 vdd vdd q17 sky130_fd_sc_hd__dfxtp_1
xload18 0 t18 0 0 vdd vdd q18 sky130_fd_sc_hd__dfxtp_1
xload19 0 t19 0 0 vdd vdd q19 sky130_fd_sc_hd__dfxtp_1
xload20 0 t20 0 0 vdd vdd q20 sky130_fd_sc_hd__dfxtp_1
xload21 0 t21 0 0 vdd vdd q21 sky130_fd_sc_hd__dfxtp_1
xload22 0 t22 0 0 vdd vdd q22 sky130_fd_sc_hd__dfxtp_1
xload23 0 t23 0 0 vdd vdd q23 sky130_fd_sc_hd__dfxtp_1
xload24 0 t24 0 0 vdd vdd q24 sky130_fd_sc_hd__dfxtp_1
xload25 0 t25 0 0 vdd vdd q25 sky130_fd_sc_hd__dfxtp_1
xload26 0 t26 0 0 vdd vdd q26 sky130_fd_sc_hd__dfxtp_1
xload27 0 t27 0 0 vdd vdd q27 sky130_fd_sc_hd__dfxtp_1
xload28 0 t28 0 0 vdd vdd q28 sky130_fd_sc_hd__dfxtp_1
xload29 0 t29 0 0 vdd vdd q29 sky130_fd_sc_hd__dfxtp_1
xload30 0 t30 0 0 vdd vdd q30 sky130_fd_sc_hd__dfxtp_1
xload31 0 t31 0 0 vdd vdd q31 sky130_fd_sc_hd__dfxtp_1

* LINE AT CONSTANT CURRENT
* the bias core's 27 C ITOTAL at tt
ifixed vdd fixed 33u
xline_fixed vdd 0 pd arm start fixed launched_fixed
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 delay_line
xload_fixed0 0 u0 0 0 vdd vdd p0 sky130_fd_sc_hd__dfxtp_1
xload_fixed1 0 u1 0 0 vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
xload_fixed2 0 u2 0 0 vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
xload_fixed3 0 u3 0 0 vdd vdd p3 sky130_fd_sc_hd__dfxtp_1
xload_fixed4 0 u4 0 0 vdd vdd p4 sky130_fd_sc_hd__dfxtp_1
xload_fixed5 0 u5 0 0 vdd vdd p5 sky130_fd_sc_hd__dfxtp_1
xload_fixed6 0 u6 0 0 vdd vdd p6 sky130_fd_sc_hd__dfxtp_1
xload_fixed7 0 u7 0 0 vdd vdd p7 sky130_fd_sc_hd__dfxtp_1
xload_fixed8 0 u8 0 0 vdd vdd p8 sky130_fd_sc_hd__dfxtp_1
xload_fixed9 0 u9 0 0 vdd vdd p9 sky130_fd_sc_hd__dfxtp_1
xload_fixed10 0 u10 0 0 vdd vdd p10 sky130_fd_sc_hd__dfxtp_1
xload_fixed11 0 u11 0 0 vdd vdd p11 sky130_fd_sc_hd__dfxtp_1
xload_fixed12 0 u12 0 0 vdd vdd p12 sky130_fd_sc_hd__dfxtp_1
xload_fixed13 0 u13 0 0 vdd vdd p13 sky130_fd_sc_hd__dfxtp_1
xload_fixed14 0 u14 0 0 vdd vdd p14 sky130_fd_sc_hd__dfxtp_1
xload_fixed15 0 u15 0 0 vdd vdd p15 sky130_fd_sc_hd__dfxtp_1
xload_fixed16 0 u16 0 0 vdd vdd p16 sky130_fd_sc_hd__dfxtp_1
xload_fixed17 0 u17 0 0 vdd vdd p17 sky130_fd_sc_hd__dfxtp_1
xload_fixed18 0 u18 0 0 vdd vdd p18 sky130_fd_sc_hd__dfxtp_1
xload_fixed19 0 u19 0 0 vdd vdd p19 sky130_fd_sc_hd__dfxtp_1
xload_fixed20 0 u20 0 0 vdd vdd p20 sky130_fd_sc_hd__dfxtp_1
xload_fixed21 0 u21 0 0 vdd vdd p21 sky130_fd_sc_hd__dfxtp_1
xload_fixed22 0 u22 0 0 vdd vdd p22 sky130_fd_sc_hd__dfxtp_1
xload_fixed23 0 u23 0 0 vdd vdd p23 sky130_fd_sc_hd__dfxtp_1
xload_fixed24 0 u24 0 0 vdd vdd p24 sky130_fd_sc_hd__dfxtp_1
xload_fixed25 0 u25 0 0 vdd vdd p25 sky130_fd_sc_hd__dfxtp_1
xload_fixed26 0 u26 0 0 vdd vdd p26 sky130_fd_sc_hd__dfxtp_1
xload_fixed27 0 u27 0 0 vdd vdd p27 sky130_fd_sc_hd__dfxtp_1
xload_fixed28 0 u28 0 0 vdd vdd p28 sky130_fd_sc_hd__dfxtp_1
xload_fixed29 0 u29 0 0 vdd vdd p29 sky130_fd_sc_hd__dfxtp_1
xload_fixed30 0 u30 0 0 vdd vdd p30 sky130_fd_sc_hd__dfxtp_1
xload_fixed31 0 u31 0 0 vdd vdd p31 sky130_fd_sc_hd__dfxtp_1

.control
save i(vtotal) i(vitrk) i(visq) i(vi1) i(vineg) t0 t31 u0 u31 half
let temperatures = vector(5)
let itrk_ua = vector(5)
let isq_ua = vector(5)
let i1_ua = vector(5)
let ineg_ua = vector(5)
let itotal_ua = vector(5)
let lsb_ps = vector(5)
let lsb_fixed_ps = vector(5)
let k = 0
foreach celsius -20 0 27 55 85
  option temp=$celsius
  tran 0.5n 45n 0 20p
  meas tran total avg i(vtotal) from=25n to=29n
  meas tran tracking avg i(vitrk) from=25n to=29n
  meas tran square avg i(visq) from=25n to=29n
  meas tran reference avg i(vi1) from=25n to=29n
  meas tran negative avg i(vineg) from=25n to=29n
  meas tran first when v(t0)=v(half) rise=1
  meas tran last when v(t31)=v(half) rise=1
  meas tran first_fixed when v(u0)=v(half) rise=1
  meas tran last_fixed when v(u31)=v(half) rise=1
  let temperatures[k] = $celsius
  let itotal_ua[k] = total * 1e6
  let itrk_ua[k] = tracking * 1e6
  let isq_ua[k] = square * 1e6
  let i1_ua[k] = reference * 1e6
  let ineg_ua[k] = negative * 1e6
  let lsb_ps[k] = (last - first) / 31 * 1e12
  let lsb_fixed_ps[k] = (last_fixed - first_fixed) / 31 * 1e12
  let k = k + 1
end

* BRANCH SUM
* ITOTAL against the copies as drawn (ITRK, 0.875 INEG, three ISQ units) less two I1 copies
let sum_ua = itrk_ua + ineg_ua + isq_ua - 2 * i1_ua
print temperatures itrk_ua i1_ua isq_ua ineg_ua sum_ua itotal_ua lsb_ps lsb_fixed_ps

* TEMPERATURE COEFFICIENTS
* end-point slopes over -20 to 85 C, in ppm/K of the 27 C value
let tc_itrk_ppm = (itrk_ua[4] - itrk_ua[0]) / 105 / itrk_ua[2] * 1e6
let tc_i1_ppm = (i1_ua[4] - i1_ua[0]) / 105 / i1_ua[2] * 1e6
let tc_isq_ppm = (isq_ua[4] - isq_ua[0]) / 105 / isq_ua[2] * 1e6
let tc_ineg_ppm = (ineg_ua[4] - ineg_ua[0]) / 105 / ineg_ua[2] * 1e6
let tc_itotal_ppm = (itotal_ua[4] - itotal_ua[0]) / 105 / itotal_ua[2] * 1e6
let tc_lsb_ppm = (lsb_ps[4] - lsb_ps[0]) / 105 / lsb_ps[2] * 1e6
let tc_stage_fixed_ppm = (lsb_fixed_ps[4] - lsb_fixed_ps[0]) / 105 / lsb_fixed_ps[2] * 1e6
print tc_itrk_ppm tc_i1_ppm tc_isq_ppm tc_ineg_ppm tc_itotal_ppm tc_lsb_ppm tc_stage_fixed_ppm
.endc

.end
