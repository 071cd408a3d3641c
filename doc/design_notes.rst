Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design carries.

Bias core
---------

- **Negative pclm.** A pfet_01v8 of W = 0.42 and L = 20 stopped ngspice at ss with "Pclm not
  positive". The start-up source now uses a geometry that the model takes (0.42/8).
- **Floating node in the start-up stack.** A series stack of long PMOS devices let its middle node
  swing to -35 V in transient. One L = 8 device with its gate on VGN replaced it, which also cut
  the static current of the branch.
- **PD edge coupling.** The falling PD edge coupled the start-up sense node below 0 V and delayed
  the kick by about 40 ns. The PD switch was moved to the supply end of the branch.
- **Trapezoidal ringing.** Ringing on the ammeter current looked like a slow creep and gave a
  1500 ns wake time. The bias benches use ``.option method=gear``.
- **Slow converter slewing.** A pfet_01v8 pass device at 36/2 slewed too slowly and woke in
  480 ns. The VPOS pass device is now L = 1, the VNEG pass device is lvt (OTA_N cannot pull its
  output below about 0.9 V at ss, -20 C), and the Miller capacitors are smaller.
- **ITOTAL compliance.** With the cascode gates on the middle of the VNEG stack, ITOTAL could only
  reach VNEG - 0.1 V, too low for the line's VBN diode at ff, 85 C. The cascodes now take their
  gate from a separate lvt diode.
- **Drift over process.** The stage delay at constant current moves -361 ppm/K at tt, -706 ppm/K
  at ss_cold and +179 ppm/K at ff_hot (``bias_tc`` runs through ``make bias-tc``, schematic), while the ITOTAL coefficient moves only
  from -847 to -557 ppm/K. No single R2 to R4 mix can flatten the LSB at every corner. Three
  mixes were tried (IPOS share 0.72, 0.49, 0.42, ``signoff sim`` drift runs on the schematic).
  The first gave 5.95 % and the second 1.60 % at tt. The last, which the design keeps, gives
  1.24 % at tt, 2.17 % at ss_cold and 5.57 % at ff_hot in the CI run of 32881a1. The row stays
  pending until the rest of the specification is built, and the fix belongs in the stage, whose
  own coefficient must track process less.

- **Slew-limited wake-up at ss_cold.** After the resistor strings went in, ITOTAL settled 478 ns
  after PD release at ss_cold on the schematic. The VNEG OTA slewed a 24/2 pass gate, its copy and
  a 14 x 14 um Miller capacitor on a 3.4 uA tail, and the capacitor also sees the whole swing of
  ineg. Pass and copy devices of 8/1 and a 10 x 10 um capacitor gave 248 ns (``signoff sim``
  wake, schematic), and the same change in the tracking converter gives 317 ns on the extracted
  core. The loops keep at least 70 degrees at every corner (``loop``, extracted).

LSB drift over temperature
--------------------------

Every figure here is from ``signoff sim signoff/ulltick.toml drift --corner C --at vdd=V`` on the
schematic, run from a copy of the named commit's tree under ``build/``. Each figure is the worst
change of the LSB from its 27 C value over -20, 0, 27, 55 and 85 C, with the 27 C LSB after it.

- **Required current.** ``tools/required_current.py`` runs the whole line (rail generator, 32
  stages, dummies, 2 fF tap wires, dfxtp_1 D inputs) on a bench current and solves, at each
  temperature, the current that gives the 27 C tap delay at 30 uA. ``doc/tables/required_current.csv``
  gives the ln I coefficients about 27 C: -1107 and -302 ppm/K at tt (1.71, 1.89 V), -1638 and
  -668 at ss, -439 and +220 at ff, with 1.8 to 8.3 ppm/K\ :sup:`2` of curvature. The spread of
  1860 ppm/K comes as much from the supply as from the process, so no mix of two fixed
  coefficients can follow it.
- **Attempt 1, R2 to R4 mixes (commit 99a4557).** The design as it stood gives 2.69 % (290.6 ps),
  2.65 % (263.0 ps), 2.73 % (333.3 ps), 1.49 % (292.7 ps), 2.22 % (255.7 ps) and 5.78 %
  (238.8 ps) at tt, ss_cold and ff_hot, each at 1.71 and 1.89 V. These are higher than the CI
  figures of 32881a1 because the resistor strings of 99a4557 moved the currents.
- **Attempt 2, VDD tracking current (commit 0e83920).** A copy of I1 through an hvt PMOS diode at
  the switch length and half its width gives VDD - |Vgs|. It sits below the common-mode range of
  ota5t (0.6 to 1.0 V at ss, -20 C), so an lvt follower lifts it, and an identical follower lifts
  the converter's feedback node. The new ``vtrk_converter`` (ota5t, lvt pass device, five units of
  RT, Miller capacitor, PD parking) takes the place and the ports of the IPOS converter, and R4
  grows from 9 to 11 units. ``tools/branch_tc.py`` measures the branch currents at the six
  combinations and predicts the drift of each unit count from the required-current table; it
  predicted 3.04 % worst for 11 and 5 units. Measured: 3.08 % (274.0 ps), 1.22 % (228.5 ps),
  3.37 % (328.5 ps), 1.82 % (268.7 ps), 2.30 % (229.4 ps), 2.78 % (195.0 ps); at tt 1.8 V
  247.9 ps and 2.08 %. The worst case falls from 5.78 to 3.37 %, but the LSB still falls too
  fast with temperature at 1.71 V and rises at ff, 1.89 V: the tracking current's coefficient
  moves with the supply the wrong way (+1810 ppm/K at 1.71 V, +1420 at 1.89 V at tt). Loop phase
  margins (``loop``, the tracking loop on the P ports) 96.3, 102.8 and 90.1 degrees and 92.0,
  103.7 and 77.8 for the VNEG loop at tt, ss_cold and ff_hot; wake at ss_cold 478.7 ns against
  500 (``wake``); active current at tt 125.7 uA (``supply``). The VPOS branch of the reference
  still runs for the ``bias_tc`` bench and could be removed.
- **Attempt 3, lvt PMOS switches.** pfet_01v8_lvt is not binned below L = 0.35. At the hvt width
  (1.68/0.35) the tap took about 460 ps at tt, 1.71 V and the edge did not reach T31 in the drift
  window, so the switch is 0.84/0.35, the gate area of the hvt switch. With lvt switches the
  stage's own delay loses most of its supply dependence (313 against 307 ps at tt), and its
  coefficient spreads much less, but it turns strongly positive: on the present bias the LSB
  rises 9.4, 10.5, 7.9, 9.2, 10.2 and 10.8 % over the range (``drift`` runs c2 on the present
  bias core, schematic). Power-down with lvt switches turns the PMOS starving devices off (VBP to
  VDD) and keeps the NMOS ones on, and a minimum NMOS on PD holds MID and the tap of each stage
  low.
- **Attempt 3, lvt stage on an IPOS-heavy mix (commit 6e269fd).** The predicted mix for the lvt
  stage was IPOS alone (3.3 % worst), so R2 went to 3 units and R4 to 40. Measured: 5.17 %
  (257.8 ps), 4.51 % (229.9 ps), 4.07 % (293.5 ps), 4.06 % (259.1 ps), 5.91 % (229.4 ps), 4.56 %
  (205.7 ps); at tt 1.8 V 241.4 ps and 4.87 %. The six curves lie within about 2 % of each other,
  so the lvt stage does track process and supply, but all of them bend upward above 27 C by 4 to
  6 % at 85 C, which IPOS cannot follow. The prediction used the branch currents at the drawn
  R2 and a fixed delay exponent of 0.5, and missed by about 2 %. Power-down current at ff_hot
  0.072 uA (``supply``, 194.1 uA active at ff_hot); mismatch 0.074 LSB worst over 20 seeds
  (``mismatch --samples 20``). A bench outside signoff (launched step held, PD raised at 30 ns,
  ff 85 C 1.89 V and ss -20 C 1.71 V) holds every tap and MID below 10 uV after PD, with 38 nA
  from VDD for the line and flops at ff.
- **Attempts 1 to 3 against each other.** Attempt 2 was the best of the three by worst-case
  drift (3.37 % at ss, 1.71 V, against 5.78 % for attempt 1 and 5.91 % for attempt 3). On the
  extracted core it gave 3.50 % (278.9 ps), 1.80 % (234.1 ps), 3.39 % (333.1 ps), 2.25 %
  (274.4 ps), 2.79 % (233.7 ps) and 2.33 % (199.8 ps) at tt, ss_cold and ff_hot at 1.71 and
  1.89 V (CI run of 27f22b7), and 2.61 % at tt, 1.8 V.

Attempt 4 keeps the lvt stage of attempt 3 and gives the bias the stage's upward bend. Every
figure below is from the drift bench at nine combinations (``signoff sim signoff/ulltick.toml drift
--at vdd=1.71,1.8,1.89``), on the schematic or the extracted core as stated, each with the worst
change of the LSB from its 27 C value.

- **Required current of the lvt stage.** ``tools/required_current.py`` at 30 uA on every
  combination gives a ln I coefficient from +1364 ppm/K (ff, 1.89 V) to +2947 ppm/K (ss, 1.71 V)
  with 0.9 to 7.5 ppm/K\ :sup:`2` of upward bend (``doc/tables/required_current_lvt.csv``). At
  the currents of the first law below (``doc/tables/required_current_lvt_law1.csv``), the same
  line needs +1584 ppm/K at 20 uA (ss, 1.71 V) and +3511 ppm/K at 50 uA (ff, 1.89 V). The coefficient follows the stage current more
  than the process or the supply, because the switch resistance takes a larger share of the delay
  at a higher current.
- **Translinear branch.** Four matched pfet_01v8_lvt in their own wells give ISQ = 2 I1\ :sup:`2`/INEG
  in weak inversion. At 40/0.5 the branch rose 2.8 times from ss to ff (DIBL on the follower at
  1.4 V of Vds), and at 40/1 it runs 14 % under the ideal law at tt with about +9300 ppm/K and a
  1.9 times spread from ss to ff that I1 and INEG cause themselves (``tools/branch_tc.py``
  operating points). Laws of INEG and ISQ alone miss by 5.9 %: neither branch follows the supply
  or the switch threshold. The tracking current of attempt 2 does, and the sums below use it.
- **First law, predicted at a fixed 30 uA (failed).** 3.33 ITRK - 7 I1 + ISQ was predicted at
  1.25 % against the 30 uA surface (1.36 % with each weight 2 % off, 1.12 and 1.66 % at tt with
  the resistor corners, 1.58 and 1.38 % with every threshold 10 mV up and down). Measured on the
  schematic core: 1.20 to 4.41 %, five combinations outside. Subtracting I1 widens ITOTAL from
  20 uA (ss, 1.71 V) to 50 uA (ff, 1.89 V), and the surface at those currents differs from the
  one at 30 uA. The independent reviewer reproduced the miss (3.9 % and 4.7 % with an ideal
  source carrying the law's current).
- **Prediction at the law's own current.** ``tools/required_current.py --current-at`` runs the
  line at each combination's own current. A fit of ln(delay) against ln(I) at each temperature,
  over both runs (``doc/tables/line_delay_lvt_30ua.csv`` and ``line_delay_lvt_law1.csv``), gives
  the delay at any current from about 18 to 62 uA, and the drift of a law follows from its
  absolute branch currents (``tools/branch_tc.py --grid``). ITRK + 0.75 INEG + 4 ISQ - 4 I1 was predicted at 1.20 % and
  measured at 0.99 to 1.78 % on the schematic core.
- **Copies out of saturation.** At ff, 85 C the 8/1 tracking copy sat 31 to 60 mV inside triode
  and the cascodes 4 to 18 mV above Vdsat at 1.71 V, because the line's VBN rises to 1.1 V and
  leaves about 0.6 V for copy and cascode. The tracking pass device and copy are 32/1 and the
  cascode-bias diode 0.64/1, which keeps every copy and cascode at least 52 mV above Vdsat at
  ss, -20 C, 1.71 V, ff, 85 C at 1.71 and 1.89 V, and tt (operating points). The extracted drift
  of the same law then went to 2.46 to 3.69 %.
- **The line runs faster on the bias core than on an ideal source.** At ff, 1.8 V an ideal source
  carrying the core's own ITOTAL(T) gave 231.3 ps and 2.73 %, while the core itself gave 220.7 ps
  and 1.59 %. The copies, cascodes and I1 sinks put capacitance on VBN, which holds the starving
  current through the switching of 68 stages. The surface is taken with an ideal source, so the
  prediction now multiplies each law's LSB curve by the measured-to-predicted ratio of a built
  law (``--calibrate``). On the previous law this correction predicted 0.92 to 1.65 % against the
  measured 0.99 to 1.78 %.
- **Attempt 4 as built, extracted.** ITOTAL = ITRK + 0.875 INEG + 3 ISQ - 2 I1 (RT of four units,
  30.6 uA at tt). Measured on the extracted core, with the
  27 C LSB: 0.93 % (288.2 ps), 0.97 % (266.9 ps), 1.17 % (250.7 ps) at tt, 0.79 % (337.0 ps),
  0.82 % (311.4 ps), 0.82 % (291.6 ps) at ss_cold, 0.97 % (245.7 ps), 1.03 % (227.2 ps), 1.28 %
  (213.3 ps) at ff_hot, each at 1.71, 1.8 and 1.89 V. The row is met at all nine combinations.
  The LSB still falls 13 % from 1.71 to 1.89 V at tt, because ITOTAL rises with the supply.
- **Robustness short of the target.** Calibrated on its own extracted run, the built law is
  predicted at 1.74 % with each weight 2 % off, 2.94 and 2.85 % at tt with the resistor and
  capacitor corners high and low, and 1.65 and 1.82 % with every threshold 10 mV up and down,
  each with the 2 % weight error (``tools/branch_tc.py --level 1.0 --grid ... --calibrate ...
  --robust``), against a 1.5 % target. The stage's coefficient follows its
  current, so an R-defined law moves with the resistor corner. Mismatch is not in the row; the
  independent reviewer's 40-seed operating-point run of the first law put 10 of 40 dies over 2 %.
- **Power-down from an active core.** After an active period, the supply bench read 5.3 uA in
  power-down at ss_cold, against 0.15 uA at ff_hot. With the I1 sink off, the stack node of the
  translinear branch held its active level, and the follower carried 4 uA from the parked output
  gate. Both stack nodes are now parked at VDD in power-down.

Attempt 5 moves the line current's magnitude from the resistors to the transistors. Attempt 4
fits the locked corners, which pair ss with high R and C and ff with low, but every branch of its
law is a ratio of R-defined currents, so a resistor corner moves the line current by -11.5 and
+15.9 % and leaves the law's coefficient where it was. The lvt stage's needed coefficient follows
its current relative to its switches' strength, so the crossings drift 2.1 to 6.2 %.

- **The mechanism.** line_bias sits between the bias core and the line. ITOTAL/4 less copies of
  ITRK and INEG drops across RX below VDD. Every current there is a ratio of res_high_po currents
  and RX is res_high_po, so the drop keeps the law's temperature shape and loses the resistor
  corner. An OTA holds that drop across twenty of the line's lvt PMOS switches in series, gates on
  VSS, in deep triode, and nine copies of the replica current drive the line. The magnitude then
  follows the switches' conductance over process and supply. The sum reaches the line through
  this block, a departure from the specification's wording, where the sum biases the line. The
  delta-Vgs reference, the stacks, the converters and the cascode sum are unchanged.
- **Prediction.** ``tools/line_current.py`` takes operating points of the bias core, line_bias and
  the line's rail generator at MOS corner x R and C corner x supply (27 points) from -20 to 85 C,
  and the LSB from the line's tap-delay grids, calibrated on a drift run (attempt 4's, or the
  cell's own). The grids were extended to the new currents
  (``doc/tables/line_delay_lvt_line_bias.csv`` and ``line_delay_lvt_line_bias_ss.csv``). At
  those currents the stage needs +1473 to +1713 ppm/K at every process and supply
  (``doc/tables/required_current_lvt_line_bias.csv``), against +1364 to +2947 at a fixed 30 uA.
- **First cut, law voltage from ITOTAL alone (failed by prediction).** The replica's own gate
  drive adds the supply dependence that ITOTAL already has: the line current rose from 26.0 to
  37.0 uA between 1.71 and 1.89 V at tt, and the prediction was 4.80 % worst. Subtracting an ITRK
  copy from the law current takes most of the supply dependence out, and an INEG copy raises the
  coefficient. With a free magnitude the search put the worst of the 27 points at 0.93 % (1.30 %
  with each weight 2 % off) at 24.7 uA.
- **Magnitude held by the typical LSB (failed, measured).** At about 26 uA the drift bench read
  301.7 ps at tt, 1.8 V with 0.09 % drift, past the 287.5 ps of the typical LSB row. The line
  current must stay near attempt 4's 32 uA, so the search now holds it (``--magnitude``) and tunes
  only the law's copies. That costs about 0.6 % of predicted drift.
- **The tools ran without the benches' simulator mode (failed).** The benches run ngspice with
  ``ngbehavior=hsa``, the required-current and branch scripts without it. The mode changes the
  multi-finger pass devices against their single-finger copies, and line_bias's current came out
  14 % higher in the benches (34.25 against 30.0 uA at tt). ``tools/line_current.py`` now sets
  the benches' mode. The line has no multi-finger devices, so its delay grids are taken as they
  were, which was not checked.
- **OTA output range (failed, operating point).** ota5t cannot pull its output below its tail
  node, about 1 V, and an NMOS pass device needs 0.6 to 0.7 V: the first loop sat 94 mV off. The
  OTA drives an lvt PMOS instead, whose current the pass device mirrors, with the inputs swapped.
- **Phase margin and wake-up (failed, then fixed).** The replica node's resistance and the
  OTA pair's gate-drain capacitance, multiplied by the OTA's gain, put a pole near 8 MHz, and
  0.2 pF gave 22 degrees at ff_hot. 2 pF gave 67 degrees, but the OTA's 2.4 uA tail then slewed
  GATE_M from VDD for 150 ns, and the line current settled at 532 ns at ss_cold. A self-timed
  boost that lets go at ITOTAL/16 fired twice and stayed partly on at ss with low R (review B1).
  line_bias now has an OTA of its own with a long, narrow pair in strong inversion, so a 0.4 pF
  capacitor gives 67.7 to 75.2 degrees, and the boost lets go at about ITOTAL/32. Wake-up of the
  line current is 282, 399 and 207 ns at tt, ss_cold and ff_hot, and 353 and 389 ns at ff and tt
  with high R and C at 1.71 V, -20 C (``wake``, extracted core).
- **Current budget.** The first cuts drew 230.8 uA at tt against the 200 uA row. The replica runs
  at about 3 uA with nine output copies, the ITOTAL share of the output was dropped, and the
  block adds about 49 uA: 194.2 uA at tt (``supply``, extracted core).
- **Drawn, measured, retuned.** With RX of nine units and one 2.66/1 tracking copy the drift bench
  read 0.36 to 0.87 % at ss_cold but 2.07 and 2.49 % at ff_hot, 1.8 and 1.89 V, and 1.90 % at tt,
  1.89 V: the current still rose too fast with the supply. Calibrated on that run, the search
  moved the tracking copy up a third (two of 1.77/1). Measured then: 0.49 to 1.26 % at eight of
  the nine combinations, with 284.6 ps at tt, 1.8 V, and half a unit of RX brought the current
  back to about 30 uA.
- **Prediction of the cell as built.** Calibrated on attempt 4's drift run only, so before the
  cell's own drift runs, ``doc/tables/line_current_prediction.csv`` gives the 27 points: worst
  2.51 % (ff, high R, 1.71 V), 3.21 % with each weight 2 % off. The operating-point Monte Carlo at
  tt, 1.8 V, rail generator included, gave 0.48 to 4.62 %, mean 1.62 %, sigma 1.01 %, 9 of 30 above
  2 % (seeds 7001 to 7030). Both miss the goals (1.5 % at every point, no sample above 2 %).
- **Measured (CI run of 60383e8 and make targets on the same tree, extracted core).** 0.68, 0.68,
  1.10 % at tt, 0.80, 0.47, 0.38 % at ss_cold and 0.76, 1.07, 1.46 % at ff_hot (1.71, 1.8,
  1.89 V), with 279.7 ps of endpoint-fit LSB at tt. At the crossings 0.55 to 0.98 % (ss, low R and
  C), 1.32 to 2.16 % (ff, high R and C), 0.72 to 1.22 % (tt, high) and 0.39 to 1.49 % (tt, low),
  against 2.08 to 6.21 % for attempt 4. On 30 mismatch samples (seeds 30001 to 30030) 0.46 to
  2.81 %, mean 1.59 %, sigma 0.65 %, 8 of 30 above 2 %, worse than attempt 4's 3 of 30.
- **Mismatch budget (measured, operating points).** Over the 30 mismatch samples of
  ``make drift-mismatch`` (tree of 60383e8, extracted core) the 27 C LSB spreads 10.3 ps
  (sigma, 3.7 %) and sets the drift: its correlation with the LSB's change from
  -20 to 85 C is -0.92, about -0.22 % of that change per ps. The spread is the line current's
  magnitude. ``tools/line_mismatch.py`` steps each gate of line_bias and of the rail generator by
  1 mV at tt, 1.8 V, 27 C and weighs the stage current's response with the kit's Vt matching
  constant over the device's area (``python3 tools/line_mismatch.py --samples 30``, outside CI,
  schematic core, as in ``tools/line_current.py``). The root-sum-square is 5.07 %, against 5.66 % from 30 operating
  points with only those blocks drawn and 2.92 % with only the bias core drawn (seeds 30001 to
  30030). Three groups share the top: the tracking copies (2.38 %), the drive mirror xdrive_d and
  xpass (2.35 %) and the OTA's lvt load (2.30 %). The INEG copy, the drive device, the law units
  and the rail generator's XND follow at 1.1 to 1.4 %. The lvt PMOS matches about three times
  worse than the NMOS for the same area, which is why 4/1 and 4/4 lvt devices rank so high.
- **Larger devices for the budget (failed, loop).** The law copies at L = 2 carried 6 to 32 % less
  current than at L = 1 and moved the line current by 21 to 40 %, and an 8/8 drive against 4/4
  outputs moved it by 12 to 18 %, unevenly over temperature. A 16/3 mirror with a 4/4 OTA load
  shifts the line current by only 0.6 and 1.5 % and cuts the budget to 4.06 %, but each brings a
  second pole at 20 to 30 MHz against a 6 MHz crossover, and the loop bench read 47.2 to 56.8
  degrees (56.0 and 58.3 degrees at ff_hot for each change alone). These are operating points of
  ``tools/line_current.py`` and ``signoff sim signoff/ulltick.toml loop`` on copies of the cell,
  outside CI. The cell keeps its sizes.
- **What is left.** The law's copies are small (a 0.55/1 INEG copy and two 1.77/1 tracking copies
  beside pass devices of 8/1 and 32/1), and their errors reach the line through a subtraction that
  amplifies them 1.7 times. Larger copies need law current that the 200 uA row does not leave:
  the block adds about 49 uA, and the macro draws 194.2 uA at tt and 215.9 uA at tt with low R and
  C. The way on is a smaller ITOTAL out of the bias core, which frees current for copies of
  matched size, together with a mirror and OTA load of larger area and a compensation that keeps
  60 degrees with their poles. Attempt 5 stays in, because it holds the crossings where attempt 4
  missed by up to three times the limit.

Delay line and sampler
----------------------

- **Slow VBN recovery after power-down.** The LSB was 187 ps 19 ns after PD release, because the
  0.84 um transmission gates between the diodes and the rails were weak at mid-rail. Widening
  them to 2 um left the diode as the only limit.
- **VBN creeping for microseconds at ss_cold.** The first rail generator hung VBN and VBP off the
  diodes through transmission gates. At ss, -20 C, 1.71 V both halves of the gate turn off with
  VBN near 1 V, so VBN crept from 0.951 V at the first shot (640 ns) to 0.997 V thirteen shots
  later, and the tap delay went from 362 to 328 ps (a 14-shot ngspice run at ss_cold outside CI,
  schematic). With the fix the same run gives 320.6 ps from the first shot on. The wake bench did not see it, because it
  measures ITOTAL. The sweep still met its rows there, with an endpoint-fit LSB of 320 ps against
  362 ps from the single-edge run. The diode nodes are now the rails, and power-down opens a
  footer under each NMOS and a header over the PMOS diode instead.
- **Power-down leakage.** The 34 standard-Vt PMOS switches leaked about 32 nA each at ff, 85 C,
  1.19 uA for the line alone. The switches and the PD gates that block VDD are pfet_01v8_hvt,
  which brought the line to 2.8 nA (block runs at ff_hot outside CI, schematic).
- **Delay spread.** Minimum-size switches gave a tap delay sigma of 5.5 to 6 % of the LSB (worst
  |DNL| 0.24 over 20 seeds), because the switch thresholds set the turn-on point on a slow input
  edge. Longer switches cut the spread but made the delay almost independent of current, which
  the compensation cannot use. Doubled switch widths, starving devices at L = 1 and 38 uA per
  starving device give 2.2 % (``signoff sim`` mismatch runs, 20 seeds, schematic).
- **Path matching.** An exact copy of the STOP path in the START path would put the zero-interval
  transition near 2.2 LSB, because the input dummy stage sits in the START path. The two flops
  are matched, and the three-level clock tree stands against the dummy stage plus the tap setup
  time. With a bench current source the transition sat at 0.97, 0.90 and 1.02 LSB at tt,
  ss_cold and ff_hot (block runs outside CI, schematic, before the rail generator change). In
  the CI run of 32881a1 the sweep puts it within 0.3 LSB of one LSB at every corner.
- **VBP settling after power-down.** The wake bench measures ITOTAL only, so we ran it again with
  ``v(xline.vbp)`` saved (a copy of ``benches/wake.sp`` under ``build/``, extracted core,
  schematic line, outside CI) and took the last time VBP stood more than 1 % of its 1.38 to
  1.43 V swing from its final value. The 30 uA copy does not slew VBP from VDD alone, as we had
  expected. VBN is parked at VDD in power-down, so XNM pulls VBP to 0.7 to 0.9 V within 20 ns of
  PD release, and VBP then follows ITOTAL. The settling is set by ITOTAL and by the diode's own
  pole (3.6 pF against the gm of XPD, about 24 ns).

  We added a boost on VBP, a copy of IBIAS six times XNM that is switched in while a sense node
  finds VBP well above the level that IBIAS asks for. The first sense pair, sized by W/L for a
  ratio of 1.33, never tripped during a wake, because narrow-width effects put its real ratio near
  2.3 (operating-point runs of the pair alone at the three corners). The pair now uses a 0.5/1
  replica of XPD against a 0.63/4 copy of XNM, a real ratio of 1.46 to 1.55, and the boost ends
  with VBP 40 to 150 mV above its level.
  The boost also pulls VBP to 0.15 to 0.33 V for a few ns at PD release, while VBN is still at
  VDD, and the diode lifts it back before ITOTAL rises.

  With the bias core of attempt 2 (tree of 64e5ef4), VBP settles (ns after PD release, tt, ss_cold,
  ff_hot):

  ==============================  ===============  ===============
  Criterion                       Before           With the boost
  ==============================  ===============  ===============
  VBP within 1 % of its swing     195, 284, 164    183, 275, 146
  VBP within 1 mV                 243, 354, 223    198, 360, 201
  ITOTAL within 1 %               197, 317, 134    197, 317, 134
  ==============================  ===============  ===============

  READY rises 515.5 ns after PD falls (``first_shot`` bench), so with the boost VBP is within 1 %
  of its swing 332, 240 and 369 ns before READY. With a bench current source that steps ITOTAL
  to its settled value 100 ns after PD release, the faster bias core that this guards against,
  VBP comes within 1 % of its swing 98, 100 and 98 ns after the step without the boost and 70,
  50 and 79 ns with it. The remaining time is the diode's pole, which the boost cannot shorten.

  The boost is off in operation (SENSE rests at 1.57, 1.50 and 1.62 V), and the settled VBP is
  unchanged to 0.1 mV. The sense copy adds 3.9 uA to the active current and 0.3 nA in power-down
  (``signoff sim signoff/ulltick.toml supply --corner ff_hot``, schematic line: 165.8 to
  169.7 uA and 0.0944 to 0.0948 uA, and 126.9 uA at tt). The LSB at tt, 1.8 V, 27 C moves from
  282.96 to 282.98 ps and its drift stays 7.37 % (``signoff sim signoff/ulltick.toml drift
  --corner tt --at vdd=1.8``, extracted core). ``first_shot`` gives no code difference at any
  corner before or after the boost (``signoff sim signoff/ulltick.toml first_shot``, extracted
  core, schematic line and sampler).
- **ngspice control traps.** ``meas`` names such as ``t1`` collide with tap node vectors, ``>``
  inside ``let`` is an output redirect (``gt`` is used), and ``let`` vectors vanish when a new
  analysis plot is made.

Bias core layout
----------------

- **Ideal capacitors in the schematic.** LVS refused cells/bias_core.spice, because it still held
  the wire estimates Cwvgn, Cwitotal and Cwvgp, which cannot be drawn. A drawn block is simulated
  extracted, so the estimates were removed.
- **psdm across the resistor ring.** KLayout found 118 psdm.1 errors: the p-tap ring's implant
  came 0.265 um from the resistor units' psdm (0.38 um needed). The units now clear the ring by
  0.6 um.
- **Contacts 0.165 um wide.** KLayout (licon.3) and Magic (licon.1) found 16 ring contacts of
  0.165 um, because each edge was snapped to the 5 nm grid on its own while the centre was off
  the grid. The script now snaps the centre and draws the contact round it.
- **Tall cell.** The 35 um compensation resistor in a row of its own made the cell 92 x 206 um.
  Each compensation resistor is now a series string of equal segments no longer than the unit,
  at the right end of the array, which LVS merges back into one device.
- **Wake-up on the extracted core.** With the 24/2 VNEG pass device and the 14 x 14 Miller
  capacitor, the first layout woke in 552 ns at ss_cold and the second in 538 ns (``bias_wake``,
  signoff/bias_core.toml), against 477 ns for the schematic without wire estimates. In ngspice
  runs of the second layout's netlist with parts of its 970 fF of wiring taken out, all of it
  gave 479 ns, the reference nets (vgn, vgp, nr1, vcas, su_det) alone 512 ns, and the pass
  gates with the Miller nodes alone 510 ns. The 8/1 pass device and the 10 x 10 capacitor from
  main bring the extracted core to 336 ns at ss_cold.

- **VPOS loop margin on the extracted core.** With devices placed in rows by kind, the OTA_P
  mirror node reached its load mirror, pair and park device through a trunk, and the ``loop``
  bench of signoff/ulltick.toml gave pm_pos = 57.3 degrees at ff_hot against 63.0 on the
  schematic. In ngspice runs with parts of the wiring taken out, the mirror node alone gave back
  8 degrees and ipos 6. Devices now stay with their subcircuit instance, so the mirror and tail
  nets stay in one channel, and the reference rows sit under the resistor array and the
  converter rows over it. pm_pos is then 63.2 degrees at ff_hot.

Delay line and sampler layout
-----------------------------

- **Wiring of the first drawn stage.** The first stage layout ran each inverter's output
  collector on met2 0.5 um from the IN/OUT track, dropped MID across the PD strap and brought
  the tap down on met3 0.4 um wide over every strap of the stage. Extracted (C only), MID carried
  3.29 fF of wiring and each tap 4.70 fF, and the line ran at 489 ps a stage against 276 ps with
  the old estimates of 0.3 and 2 fF (``taps`` bench of signoff/delay_line.toml, tt, 30 uA bench
  current). MID switches against IN and OUT, so its coupling to them counts about twice. Each
  inverter is now a column (lvt PMOS over NMOS on one poly line, drains joined by li1), IN, MID
  and OUT are li1 links in the gap between the two, SN is one diffusion from the starving NMOS
  into the switch, and the tap is a 0.14 um met2 drop. At the first device sizes MID carries
  0.73 fF, a tap 1.51 fF, and MID couples 0.05 fF to IN and to OUT. With the devices 1.4 times
  larger (below) MID carries 0.75 fF and a tap 1.52 fF (``signoff extract``, tree of 4564a82).
- **No room for real wiring in the LSB.** At tt each fF on MID or on a tap adds about 28 ps to
  the stage (schematic runs with lumped capacitors, 30 uA), and the LSB of 275.0 ps left 12.5 ps
  under the 287.5 ps of the typical row. Even the compact stage, with the sampler's own 1.05 fF
  of D wiring on each tap, adds about 2 fF over the old estimates. The stage's devices are now
  1.4 times their first widths, switches and starving devices alike, so the current density and
  the drift law stay while the wiring's share of each node falls. The stages draw no static
  current, so the active current does not move, and the gate load on VBP grows to about 5 pF.
  With the stage at 1.2 times and lumped wiring, the drift at 1.8 V was 0.63, 0.34 and 0.96 %
  against 0.69, 0.24 and 0.96 % at the first sizes (drift bench, tt, ss_cold, ff_hot, schematic,
  outside CI), and the wake row did not move (330 ns at ss_cold).
- **Mirror fingers in another width bin.** The rail generator's mirror was first drawn ABBA from
  fingers of 0.79 um, half the schematic's width. The extracted line drifted 2.00 % at tt,
  1.8 V, and schematic runs with the same split gave 3.28 % against 2.18 % unsplit, because the
  kit's models are binned by width and the copy ratio to the 2.8 um starving devices then moves
  with temperature. XND and XNM are now one finger each, side by side, as in the schematic, and
  the extracted drift at 1.8 V is 1.14, 0.46 and 1.45 % at tt, ss_cold and ff_hot (9 supply and
  corner points 0.25 to 1.79 %, outside CI, tree of 2adf14b, taps still loaded by schematic
  flip-flops). That was more than the 0.68, 0.47 and 1.07 % of the schematic line with
  estimates. With the sampler as the taps' load (below) the CI run of 53a5f5b reads 0.58, 0.27
  and 1.04 % at 1.8 V.
- **The drawn STOP tree is slower.** Extracted, the sampler takes 402 ps from STOP to HIT and
  531 ps from HIT to the flops' clock, against 250 and 338 ps on its schematic without wire loads
  (tt, 5 fF on HIT). The drawn launch flop matches the stop flop, but the tree's extra 190 ps would have put
  the code 0 to 1 transition about 0.6 LSB early. Two clkbuf_4, the tree's own cell, now sit
  between the launch flop and the input dummy, and the model's block runs put the transition
  0.18, 0.24 and 0.07 LSB after one LSB at tt, ss_cold and ff_hot (CI run of 53a5f5b).
- **Kit cells without rail metal.** In the kit's layout library the fill cells, clkbuf_4 and
  dfrtp_1 carry no met1 on their rails, which a router normally adds. LVS and pex passed on a
  sampler whose rails were open in those cells, and the flattened GDS that signoff extracted
  had met1 there. DRC checks the GDS as drawn, so both scripts draw every rail end to end.
- **Tap strip ends out of their implant.** The line's VDD and VSS tap strips had their implant
  flush with the tap, so the four open ends, left of the rail generator and at the line's end,
  broke nsd.5a and psd.5a (0.125 um enclosure). The sign-off's DRC passed the line: the kit's
  KLayout deck has no such rule, and Magic takes a tap's kind from its implant. The strips'
  implant now runs 0.125 um past both ends, and ``make implants`` counts both rules on every
  drawn block within ``make check``.

Conversion control
------------------

- **OVF lost to the bubble filter.** The first filter read a 0 above T31, so a bubble at T30
  during an overflow cleared T31 after filtering and OVF dropped. The filter now repeats T31
  above itself, as the end dummy stage follows T31, and reads the line input (high once
  launched) below T0.
- **Bubbles beside the edge.** A 3-input majority filter repairs an isolated bubble only two or
  more taps away from the thermometer edge. A one-tap bubble next to the edge (1011) is
  ambiguous and reads 1 LSB off. This is a property of the filter, and the RTL testbench
  expects it.
- **Taps split into two halves.** The Icarus shim of d_cosim passes ports in declaration order
  and in 32-bit words, MSB first, so 37 inputs cannot form one vector. tdc_ctrl_cosim takes the
  taps as two 16-bit halves, T31 and T16 first.
- **Unknowns at time zero.** With PD or RST_N active from time zero, Icarus sees no edge on the
  asynchronous set, and the outputs stay X until the first clock. The RTL testbench checks for
  unknown outputs after three reset cycles. Under d_cosim every input starts at 0, so reset and
  PD arrive as real edges.

Model
-----

The model bench takes its parameters from three short block runs at each corner: one START edge
through the extracted bias core and the line (with the sampler as load), and two STOP edges
through the sampler alone, whose tap inputs are ramps at set times around each flop's clock. The
first STOP run places the flops' aperture within 50 ps, the second within about 2 ps.

- **Block decks stepped unlike the macro.** The first line run put tap 0 28 ps late and the LSB
  1.3 ps long against the macro's own single-edge probe at tt (835.9 ps against 808.0 ps from
  the START source to tap 0). ngspice forces trtol to 1 when XSPICE devices are present, which
  the macro has and the block decks had not. The block decks now set trtol=1, and tap 0 then
  lands 1.3 ps and tap 31 21 ps from the probe's.
- **Ammeter ringing.** Under trapezoidal integration the line run's ITOTAL rings from step to step
  by about 1 uA until ARM rises, which put the 1 % wake time at 510 ns at tt. The wake bench uses
  gear for that reason, but the tap times need the sweep's own integration, so the model bench
  averaged ITOTAL over 4 ns before it found the wake time. It then read 204 ns at tt against
  the wake bench's 196 ns.
- **Ringing left in the 4 ns average.** At ss_cold the averaged estimate still read 512 ns,
  against 336 ns from the wake bench on the same extracted core (``model`` and ``wake`` at
  ss_cold, outside CI, tree of 1085fad). Plotted against time from PD release, the two runs
  agree once the ringing is averaged out, both stay within 1 % from 336 ns on, and ARM does not
  move ITOTAL. Before ARM the line run takes
  1 ns steps and ITOTAL rings by 3.5 uA (16 %) from step to step. The table was resampled to
  100 ps, and the plain mean of the 41 samples in a window kept about 0.3 % of that ringing. The
  ARM edge at 540 ns shortens the steps and ends the ringing, and the windows across that change
  read up to 1.2 % high, which set the wake time at ARM plus the window. The model bench now
  writes ITOTAL at the simulator's own time points and takes the 4 ns mean as charge over time.
  Under the trapezoidal rule each pair of neighbouring samples averages to the charge of its
  step, so the ringing cancels on any pattern of steps. PD release is counted from the middle of
  its edge, as in the wake bench. The model bench then gives 212.2, 337.4 and 221.7 ns at tt,
  ss_cold and ff_hot (outside CI, trees of a6120ae and 64292c6, whose code is the same, extracted
  core), against 212.1, 336.0 and 194.7 ns from the wake bench on the same core and line. The
  model's ITOTAL at the first shot was 0.4 % short of its settled value at ss_cold with the old
  figure and is 0.02 % short with the new one. The model agreement is 1, 0 and 1 LSB, as in the CI run of abcc2a4.
- **Device bypass in the line run.** At ff_hot the line run's ITOTAL keeps a slow tail that the
  wake bench lacks, and settles 0.07 % low. The same deck without ``bypass=1`` gives 196.2 ns
  and the wake bench's 51.093 uA, and with gear and bypass it gives 242.6 ns (decks of the
  ff_hot run above, rerun by hand). The line run keeps the sweep's solver options, because the
  model must reproduce the sweep's tap delays, so its wake figure is that of the sweep's
  numerics. It only sets the model's bias time constant, which is settled long before the first
  shot. The wake_up row reads the wake bench.
- **Parameter names in Icarus.** ``$fscanf`` with ``%s`` into a ``string`` leaves it empty in Icarus 13,
  so every name compared false, vvp printed an error and ran on, and the model converted with
  its ideal defaults. The names are read into a vector, and the bench fails on any error line
  from vvp.
- **STOP ahead of START.** The first model testbench forked each shot at its START time, so a STOP
  that led START was scheduled in the past and never came, and the shot read as a timeout. Each
  shot now starts 10 ns early, and its result window closes 10 ns before the next shot.

Conversion control flow
-----------------------

- **Popcount through the kit's full adders.** With the stock synthesis settings the ones count
  was mapped onto sky130_fd_sc_hd full adders, and the path from the held taps to CODE missed
  setup by about 3.2 ns at the slow corner, which repair_timing could not recover. The flow
  clears ADDER_MAP_FILE, so ABC builds the count from gates, and aims ABC at 4 ns because it maps
  with the typical Liberty.

Benches
-------

- **A missing control build does not stop ngspice.** With the .vvp path unresolved, ngspice only
  warns of mismatched XSPICE input counts and runs on with READY low. The sweep treats that
  message as an error and requires READY to rise.
- **Time step.** ngspice caps its internal step at the TSTEP of ``tran``. A 20 ps TSTEP made the
  whole-macro run about 3.5 times slower than 100 ps. The repeated-shot deck uses 1 ns, which
  gave the same codes as 0.2 ns on a ten-shot run at tt in 30% less CPU time, because the
  line edges are resolved by the truncation-error control anyway.

- **First shot on a transition.** The first shot after READY is placed in the middle of code 30
  of an ideal converter. On the attempt 4 core at tt the shots a quarter LSB either side read 30
  and 31, so the interval sat on the corner's own transition and the comparison was refused. The
  neighbours now tell which side the transition lies, and the four first shots run once more,
  alone, half an LSB away (``tdc.measure.mid_code_shift``).
- **A second wake-up for the first shot.** The first-shot row had a bench of its own, which ran
  the single-edge probe and a whole-macro wake-up again for four shots, 2.9 to 4.8 CPU minutes a
  corner in the CI run of abcc2a4. The sweep now starts with those four shots (first shot 2.3 ns
  after the CLK edge that raises READY, its two neighbours, the repeat) and runs its own shots
  after them, so the row reads ``sweep.first_shot_code_difference``. Only a corner whose first
  interval sits on a transition pays for a short second run.
- **Shot period.** With START 2.3 ns after a CLK rise, the control raises ARM again 68.4 ns after
  START for the longest interval at ss_cold (HIT caught on the second CLK rise, two synchroniser
  cycles, ENCODE, DONE, two DRAIN cycles), and DONE comes at 48.2 ns. The shot period is 80 ns,
  which leaves 11 ns before the next STOP, and a whole number of CLK cycles keeps every START on
  the same phase. These times come from a ten-shot ngspice run at ss_cold with the sweep's first
  shots and its longest and shortest intervals at a 90 ns period, outside CI (extracted core,
  schematic line and sampler). Most of a shot's CPU time goes to the START edge and to the line's
  reset after ARM falls, so on a fourteen-shot run at tt the 80 ns period took only 3 % fewer
  Newton iterations than 100 ns, with the same codes.
- **Looser transient settings in the shot runs.** On the fourteen-shot runs at tt and ss_cold a
  5 ns step cap, and vntol=1e-5 with abstol=1e-11, gave the same codes but cut the iterations by
  only 1 to 2 %. xtrtol=2 cut them by 15 to 21 % with the same codes there, but it moved the
  probe's tap 31 by 60 ps and its LSB by 1.6 ps at tt, enough to shift code transitions near
  full scale by a fifth of an LSB, so none of them is used.
- **Step caps in the short decks.** The model's tree runs were capped at 1 ps over their whole
  9 ns, most of it idle before STOP. A 2 ps cap gives the same captured bits and clock times
  within 0.05 ps at tt in half the CPU time, while 5 and 10 ps each moved one flop across the
  aperture (tree runs of the tt model bench, outside CI, extracted core, schematic sampler). The
  drift deck keeps its 20 ps cap under gear, because 50 and 100 ps moved the LSB by 1 to 3 ps.
  KLU alone leaves every LSB of the drift bench unchanged to 0.001 ps at tt, ss_cold and ff_hot
  at 1.8 V and at ff_hot, 1.89 V (``signoff sim signoff/ulltick.toml drift``, extracted core),
  and device bypass is left out, since it moved the LSB at -20 C by 0.19 ps.
- **Idle lead in the drift deck.** Each temperature's run put START 30 ns in under the 20 ps cap,
  so two fifths of it was idle. The operating point is the settled bias (IBIAS, GATE_M and VBP
  move by less than 1 uV before START), so START now comes at 1.5 ns and the run ends at 16.5 ns.
  The nine sets of LSBs match the CI run of bab86f4 to 0.001 ps, and each drift run takes 5.3 to
  5.6 CPU minutes a corner (three supplies) against 8.6 to 9.6 with the 30 ns lead. A 50 ps cap
  would save another 40 %, but it moved the drift figure by up to 0.28 points (1.35 against
  1.07 % at ff_hot, 1.8 V), and 100 ps by up to 1.9 points, so the cap stays at 20 ps
  (``signoff sim signoff/ulltick.toml drift``, extracted core, outside CI).
- **KLU in the other short decks.** With KLU the mismatch bench gives the same DNL on all 20
  samples in 27 % less CPU time. Its START now comes at 1 ns and its run ends at 12.5 ns, which
  moves the worst DNL by 4e-6 LSB. The wake and start-up benches gave the same figures to 0.001 ns
  and 1e-8 % in about the same CPU time, so they keep the default solver. The supply bench with
  KLU and a 10 ns step cap reads the same active current and a power-down current within 0.6 % at
  tt and 0.05 % at ff_hot, in a fifth of the CPU time, and the supply current of both runs
  overlaps from the transient entry to the end of each window.
- **KLU in the model's tree runs (rejected).** At tt the fine tree run put the aperture at
  76.8 ps against 69.0 ps with the default solver. Four flops near the aperture captured the
  other way, while no clock time moved by more than 0.03 ps. The tree runs keep the default
  solver.
- **Fewer transistor shots in the model bench.** The transistor run took every fourth interval
  of the sweep's plan, 17 shots 2 LSB apart. It now takes every eighth of the plan from one LSB
  below zero interval to 33 LSB, 9 shots 4 LSB apart from STOP one LSB ahead of START to about
  31 LSB, and the largest code difference is 1 at tt, ss_cold and ff_hot as before. The row
  compares fewer intervals, a loss of coverage that the sweep does not make up for, because the
  sweep runs no model.
- **Idle lead in the tree runs.** The model's tree runs raised ARM at 1 ns and STOP at 5 ns under
  their 2 ps cap, so more than half of each run was idle. ARM now rises at 0.5 ns and STOP at
  2 ns. The aperture reads 69.06, 135.5 and 44.48 ps at tt, ss_cold and ff_hot against 69.01,
  135.4 and 44.46 ps. With 9 shots and these tree runs the model bench takes 4.5 to 4.8 CPU
  minutes a corner (``signoff sim signoff/ulltick.toml model``, extracted core, outside CI, on a
  machine running the two sweeps that checked the sweep's ends).
- **Sweep ends.** The sweep ran one LSB past each end. Half an LSB still holds a shot with STOP
  ahead of START and one past overflow, because the probe's offset came within 0.25 LSB of the
  sweep's fit at every corner of the CI runs, so the sweep now stops there and saves two shots a
  corner. Its grid is unchanged, so every shot it keeps has the interval it had before, 80 ns
  earlier in the run. Three of 67 shots at tt and three of 68 at ss_cold still read a code one
  apart from the CI run of c4febc3 (``signoff sim signoff/ulltick.toml sweep``, extracted core,
  outside CI). Each sits at a transition, with the neighbouring shots reading the two codes on
  either side. We take the cause to be the run's step history near the sampler's decision, as in
  the tree runs' KLU trial, but did not prove it. At tt one of them moved transition 31 by
  one bracket, so the endpoint LSB read 275.0 against 279.7 ps and the code error 0.80 against
  0.70 LSB, and at ss_cold the code error read 0.75 against 0.66 LSB. With transitions bracketed
  half an LSB apart, the endpoint LSB can move by 1.7 % in this way, and the code error by a
  quarter LSB, without any change to the circuit.
- **CPU of the whole CI.** In the first side-by-side pair of CI runs (commit c4febc3 against
  1085fad, both in fresh clones at once on this machine) the new tree took 145.5 CPU minutes
  against 201.5, 72 %. The sweep took 82.8 against 83.2 CPU minutes: its 80 ns period, its
  trimmed ends and the first shots taken from its own run only paid for line_bias and for the four
  first shots. At a 0.5 LSB step the sweep needs about 70 shots, because each code transition
  must be bracketed by shots half an LSB apart for the code error row to keep its resolution, and
  a shot costs about 22 CPU seconds, almost all of it the START edge, the line's reset and the
  clock edges. The rest of the cut had to come from the other benches. With the model, drift,
  mismatch and sweep-end cuts above, the second pair (5ca6ffe against 1085fad) took 146.9
  against 221.6 CPU minutes, 66.3 %, inside two thirds by less than the spread between runs.
- **Latches at mid-rail from the operating point.** With gear integration the supply bench read
  64 to 128 uA in power-down at ff_hot, because the operating point left tap flip-flop latches
  near mid-rail. Both power-down currents are now taken after a transient entry, with one STOP
  that clocks every tap flip-flop first.

- **Sampler's own row.** Each flop's decision time against STOP comes from a bisection that
  moves every flop's D edge on its own, one transient a step (``tdc.sampling``). With the
  model's 2 ps step cap a corner took about 4 CPU minutes. A 5 ps cap gave the same decisions to
  within one bisection step (0.4 ps) and the same 1.17 ps spread at tt, extracted, in about half
  the time, and STOP 1 ns into the run leaves ARM 0.2 ns to settle.
- **Reading Q at the run's last point.** The tree deck read each flop's Q with ``meas ... at``
  the stop time of ``tran``, and on the extracted sampler ngspice's last point fell just short of
  it, so every measure failed as out of interval. The run now goes 10 ps past the reading time.
- **D ramp of the sampler bench.** The bench first drove each D with a 220 ps ramp, a value that
  no run had measured. The model bench's line run gives 269 ps from 20 to 80 % at tt on the
  extracted line, so the ramp is now 450 ps from 0 to 100 %. The spreads did not move (1.0, 2.5
  and 0.5 ps, ``signoff sim signoff/sampler.toml sampling``, outside CI, tree of 010a068).
- **Tap-delay deck.** The deck of the mismatch row also serves the line's own row at every
  corner, on its 30 uA bench current. The first drawn line ran at 489 ps a stage and its last
  tap missed the 12.5 ns run. The final line's last tap crosses by 10.9 ns at every corner
  (CI run of a0118e4).
- **Drift deck loads.** The drift deck loaded the taps with 32 schematic flip-flops, so the
  sampler's own D wiring (about 1.05 fF a tap) was missing from the drift row. It now loads
  them with the extracted sampler, STOP idle. The drift over the nine locked combinations went
  from 0.25 to 1.79 % to 0.27 to 1.50 % (``signoff sim ... drift``, outside CI, trees of 2adf14b
  and 53a5f5b). We have not separated the cause.

Kit against the plan
--------------------

The gm/ID tables (``tools/gmid_tables.py``, ngspice at tt 27 C, ss -20 C and ff 85 C) and the
sizing script (``tools/size_bias.py``) were checked against the plan's thresholds and headroom
table at ss, -20 C, 1.71 V. Where the kit disagrees, we record it here.

- **Thresholds.** pfet_01v8 at W = 4, L = 0.5 has a threshold of 0.98 V at tt, 1.07 V at ss,
  -20 C and 0.86 V at ff, 85 C. pfet_01v8_lvt at L = 1 has 0.44, 0.63 and 0.23 V.
- **kt1 of the lvt stack.** The 24 pfet_01v8_lvt bins with W of 1 um or more and L of 0.5 um or
  more have kt1 from -0.85 to -0.31 V in the kit's model cards, not -0.59 to -0.65 V. The sign,
  and so the negative TC of the stack, is as the plan assumed.
- **The delta-Vgs step.** The step across R1 is 97.6 mV in the cell, not Vt ln 8 = 53.8 mV,
  because pfet_01v8 has a long subthreshold tail (gm/ID peaks near 29 and flattens at about 17).
  R1 is 24.3 kOhm rather than 13.4 kOhm. By an EKV fit the pair units run at an inversion
  coefficient of 0.31 to 0.33, just above the plan's 0.3.
- **VNEG at ss, -20 C.** The sizing script puts VNEG at 1.450 V, on the plan's 1.45 V limit. VDD
  - VNEG is then 0.26 V, which meets the 150 mV budget of the OTA_N pass device.
- **Reference headroom.** Summed as in the plan's table, the reference branch comes to 2.00 V at
  ss, -20 C against the 1.56 V budget. The two branches of the reference are not in series, and
  the simulated source-drain voltage of the R1-side pair device is 0.96 V, so the reference runs.
- **OTA_N input pair.** The table estimate of the pair's drain-source voltage at ss, -20 C is
  0.166 V, short of the plan's Vds,sat + 100 mV (0.25 V). The loop still meets its phase margin
  there (``loop`` bench, 105 degrees).
- **Converter coefficients.** IPOS moves +2333 ppm/K (plan +2800) and INEG -2898 ppm/K (plan
  -3000) in the ``bias_tc`` run at tt.
- **Stage coefficient.** The plan estimated the stage's own coefficient at constant current as
  +1100 to +1400 ppm/K. The ``bias_tc`` runs give -361 ppm/K at tt, -706 at ss_cold and +179 at
  ff_hot, and the tap delay goes with the current as I^-0.56 rather than 1/I.
