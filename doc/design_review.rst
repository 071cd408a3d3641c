Design review
=============

The plan was reviewed before design work against the specification, the locked limits and the tool
notes, by reading and arithmetic. A second reading of the plan and the specification added C1 to C3.
Each finding is kept here with the fix that the design carries and the test or run that covers it.
A finding whose cover is still open says so, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In SKY130 the stacked diode-connected PMOS voltage falls with temperature (kt1 of the lvt
       bins is about -0.6 V), so the stack cannot give the rising voltage and a VDD-referenced copy
       gives only about +800 ppm/K of current.
     - serious
     - The stack is the negative-TC branch (VNEG). VPOS is a copy of I1 on res_high_po R5.
       The departure from the specification's wording is stated in the README.
     - ``bias_tc`` block bench (make target), ``drift`` bench, row ``lsb_drift``
   * - R2
     - A level-passing arm gate turns START into a pulse. With a 4 ns START pulse and STOP at 6 ns
       the code reads 16 where 24 is right, and a START held high launches the line when ARM rises.
     - serious
     - START clocks a dfrtp_1 launch flop (D and RESET_B on ARM) that drives the line, and STOP an
       identical stop flop that drives the STOP tree. A launched line with no hit times out to
       code 31 with OVF.
     - RTL testbench cases (short START, START high at arming, STOP while not armed, two STOPs,
       no STOP), row ``rtl_cases``; the sweep drives 4 ns START pulses, shorter than its longest interval
   * - R3
     - The wake and start-up figures were taken against the same run's settled value, so a dead
       bias core passed.
     - serious
     - Both measurements first hold the settled ITOTAL and I1 to a quarter of their tt values, and
       a dead core prints the run length or a failing error.
     - ``wake`` and ``startup`` benches, tests of ``tdc.measure.wake_time``; the planted start-up
       fault is not built yet (pending)
   * - R4
     - A sweep fixed at 0 to 8.6 ns missed code 31 for an allowed 280 ps LSB, and code 0 with a
       negative offset, and its shot period left no time to re-arm.
     - serious
     - A single-edge run gives the corner's LSB and offset first. The sweep then runs from -1 to
       +33 LSB about zero interval, widened by the offset, in half-LSB steps, 80 ns per shot.
     - rows ``function_typical``, ``function_corners``, ``code_error``; tests of
       ``tdc.measure.sweep_plan``
   * - R5
     - CI's time budget did not hold with the model bench repeating the whole sweep.
     - serious
     - The model bench is to use every fourth shot. The sweep's CPU time is measured and its
       ``minutes`` set from it.
     - CI time in the README's table of runs
   * - R6
     - STOP while not armed, or a second STOP, gave stale codes.
     - minor
     - The stop flop passes only the first STOP while armed.
     - RTL testbench cases, row ``rtl_cases``
   * - R7
     - The wake timer was edge-triggered and missed a reset with PD low.
     - minor
     - The count runs while the synchronised PD is low and clears while PD is high or in reset.
     - RTL testbench cases (reset with PD low, PD during a conversion, READY latency), row
       ``rtl_cases``; the same sequences around the model, row ``logic_bench``
   * - R8
     - The drift budget spread 2% over the whole span.
     - minor
     - About the 27 C value, 345 ppm/K hot and 426 ppm/K cold.
     - row ``lsb_drift``
   * - R9
     - The VNEG formula named an undefined R3 and overstated the overdrive.
     - minor
     - VNEG = 2|Vth| + sqrt(8 I1/k).
     - ``bias_tc`` block bench
   * - C1
     - A late echo or noise pulse after a timeout clocks the stop flop of an empty, re-armed line.
       Acting on hit alone gives DONE with code 0 and no OVF, a target at zero distance.
     - serious
     - After hit is seen, one more CLK cycle is allowed for launched. Without it the control
       clears and re-arms with no DONE.
     - RTL testbench case for STOP without START, row ``rtl_cases``; the same case around the
       model, row ``logic_bench``
   * - C2
     - PD raised and CLK then gated leaves the PD synchroniser unset, so READY stays high through
       power-down and a START 20 ns after PD release is converted on a dead bias. A PD pulse
       between two CLK edges does the same.
     - serious
     - PD high asynchronously sets the PD synchroniser and clears ARM, READY and the wake count.
       They are released synchronously.
     - RTL testbench cases for PD with CLK stopped and a PD pulse shorter than one cycle, row
       ``rtl_cases``; the same cases around the model, row ``logic_bench``
   * - C3
     - A START-to-STOP path offset of several LSB passed every row, because the sweep centred on
       the offset and the endpoint fit removed it again.
     - serious
     - Code error is taken against ideal transitions at k times the endpoint-fit LSB, counted from
       zero interval at the START and STOP pins. The offset is not fitted.
     - row ``code_error``; tests of ``tdc.measure.code_error`` with offsets of +4 and -1.5 LSB
   * - L1
     - The stage's own temperature coefficient at constant current follows process and supply
       (-706 ppm/K at ss_cold to +179 at ff_hot), so one fixed IPOS to INEG mix cannot hold the LSB
       at all six process and supply combinations.
     - serious
     - Three mechanisms were tried and recorded in the design notes: R2 to R4 mixes, a
       VDD-referenced tracking current with INEG (kept), and a stage with lvt PMOS switches. None
       meets 2 % everywhere, so the row stays pending with its best figures.
     - row ``lsb_drift`` at 1.71 and 1.89 V at every corner; ``tools/required_current.py``
   * - L2
     - The drift budget ignored the LSB's curvature (about 4.5 ppm/K\ :sup:`2` at tt).
     - serious
     - The required-current table fits linear and quadratic terms at the six combinations, and the
       mixes were chosen on the worst case of the whole curve.
     - ``doc/tables/required_current.csv``, row ``lsb_drift``
   * - L3
     - Standard-Vt PMOS switches have no headroom at ss, -20 C, 1.71 V.
     - serious
     - The kept stage uses hvt PMOS switches. The lvt-switch stage (attempt 3) met the headroom
       but drifted further and was not kept.
     - row ``lsb_drift`` at ss 1.71 V; design notes, attempt 3
   * - L4
     - A power-down scheme that only turns the starving devices off leaves taps floating after a
       launched line.
     - serious
     - The kept stage drives its rails so every stage is an inverter in power-down, and the taps
       follow the cleared launch flop low. The supply bench enters power-down from an idle and
       from a launched line and reports the worse.
     - row ``pd_current`` (``supply`` bench, both entries)
   * - L5
     - Wake-up was slew-limited, 450 ns at ss_cold before extraction.
     - serious
     - The pass and copy devices of both converters are 8/1 and their Miller capacitors
       10 x 10 um, so the OTA slews about a third of the charge. No tail boost was needed.
     - row ``wake_up`` on the extracted core; row ``wake_up`` of ``signoff/bias_core.toml``
   * - L6
     - The loop bench used the core's inner subcircuits, which the extracted netlist lacks.
     - serious
     - Each converter's OTA output and pass gate are separate ports of bias_core, joined by net
       name in the parent. The loop bench opens them on the cell itself.
     - rows ``pm_pos`` and ``pm_neg`` on the extracted core
   * - L7
     - CI did not fit 120 minutes on a 2-core machine (about 190 CPU minutes before this change).
     - serious
     - The sweep decks use KLU with device bypass, and the single-edge run a 1 ns TMAX. A 10-shot
       sweep fell from 10.9 to 4.2 CPU minutes at tt with the same codes.
     - CI time in the README's table of runs
   * - L8
     - A wake row on the bias core alone with a single diode load reads fast.
     - minor
     - The bias_core configuration loads the core with kit devices of the rails' gate area.
     - row ``wake_up`` of ``signoff/bias_core.toml``
   * - L9
     - DNL and INL of the converter were not reported.
     - minor
     - Open. They belong in the datasheet, with the model's fine sweep.
     - not covered yet (``datasheet`` in ``signoff/pending``)
   * - L10
     - The LSB's supply sensitivity was not reported.
     - minor
     - The README gives the LSB at both supply ends at each corner.
     - row ``lsb_drift`` runs at 1.71 and 1.89 V
   * - L11
     - README and plan disagreed on kt1 and the power-down scheme.
     - minor
     - The README follows the kit figures and the design as built.
     - reading of the README

The tracking bias law of attempt 2 had one more independent review, given the specification, the
plan and the block-run figures. It ran after the law was built in, not before. Its findings are
T1 to T3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At tt the tracking branch's own coefficient falls with the supply while its share of
       ITOTAL rises, so ITOTAL's coefficient is about -183 ppm/K at 1.71 V and -178 ppm/K at
       1.89 V against a required -1107 and -302. The best RT to R4 ratio still leaves about 2.7 %
       at tt alone.
     - serious
     - None within this law. The row stays pending with its six figures. A next attempt needs a
       coefficient that rises about 4500 ppm/K per volt at tt, or a regulated line supply, and
       less curvature.
     - row ``lsb_drift`` at both supply ends
   * - T2
     - The follower lifts VTRK to about 1.2 V at ss_cold, outside the 0.6 to 1.0 V input range
       stated for ota5t. The same OTA takes 1.45 V in the VNEG converter, so the stated range,
       not the circuit, is wrong.
     - minor
     - Open. The OTA input ranges are to be restated from operating points at ss_cold, ff_hot
       and ff 85 C 1.71 V.
     - rows ``pm_pos``, ``wake_up`` and the crossings, which all meet
   * - T3
     - R1 of three 7.8 um units is about 27.9 kOhm, not the 24.3 kOhm that the wake and start-up
       benches divide by, so their printed I1 reads about 15 % high.
     - minor
     - Open. The floors of a quarter of the design value still separate a dead core from a live
       one (the start-up fault reads 1500 ns).
     - row ``startup``, planted fault ``startup_removed``

A review of the second and third landings ran the whole CI in a clean clone, ran the drift bench
at 1.8 V on the extracted core, and read the cells, the decks, the layout script and the datasheet.
One more reviewer read the revised plan. Their findings are M1 to M13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt, 1.8 V the extracted core gave 2.61 %, and the lock ran the drift at the supply ends
       only.
     - serious
     - The drift rows run at 1.71, 1.8 and 1.89 V at every process corner.
     - row ``lsb_drift`` at nine combinations, met (0.79 to 1.28 %, extracted core)
   * - M2
     - The hvt stage needs a bias coefficient from -1638 to +220 ppm/K across process and supply,
       and the lvt stage bends upward 4 to 6 % at 85 C on an IPOS-heavy mix.
     - serious
     - Attempt 4: the lvt stage, and a bias of the tracking current, INEG, a translinear
       I1\ :sup:`2`/INEG branch and two I1 copies taken off the sum, chosen against the stage's
       delay at its own current (design notes).
     - ``doc/tables/required_current_lvt.csv``, ``tools/branch_tc.py``, row ``lsb_drift``
   * - M3
     - xpos_source and the R5 string drew about 4 uA and a third of the resistor array for no
       current in the sum, and vpos_converter was never used.
     - serious
     - Removed from the cell and the layout. ``bias_tc`` measures the branches of ITOTAL.
     - LVS of the redrawn core, row ``active_current``, ``bias_tc`` bench
   * - M4
     - The README's block diagram showed the first core.
     - minor
     - The README and the datasheet show the core as built.
     - reading of both
   * - M5
     - The wake, start-up and bias_wake decks read I1 from a nominal 24.3 kOhm.
     - minor
     - I1 is the current of a copy of the R1 string held at R1's terminal voltages
       (``benches/r1_copy.inc``). The string is 26.2 kOhm at tt, so the old reading was 7.7 % high.
     - ``tests/test_i1_reading.py`` on a known 4 uA at three resistor corners
   * - M6
     - The OTA input ranges were stated as 0.6 to 1.0 V.
     - minor
     - From operating points at ss_cold, ff_hot, ff 85 C 1.71 V and tt: the tracking OTA takes
       1.36 to 1.58 V and the VNEG OTA 0.85 to 1.43 V, with every pair, tail and load device at
       least 146 mV above Vdsat.
     - rows ``pm_pos``, ``pm_neg``, ``wake_up`` at every corner
   * - M7
     - The layout script is a netlist-driven placer with a channel router, more than the core's
       matching needs.
     - minor
     - No rewrite of the bias core. The line draws its stage once and steps it at 9.2 um, and
       the sampler places kit flip-flops at the same pitch with an H-tree of clkbuf_4. The line's
       rail generator still has a small channel of its own.
     - signoff/delay_line.toml and signoff/sampler.toml (DRC, LVS, pex)
   * - M8
     - The line and the sampler rest on estimated wire loads.
     - minor
     - Both are drawn, and every bench of the macro that holds them simulates them extracted. The first
       stage layout carried 3.29 fF on MID and 4.70 fF on a tap. The compact stage carries 0.75
       and 1.52 fF, its devices are 1.4 times larger to keep the LSB, and two clkbuf_4 in the
       START path balance the drawn STOP tree.
     - every row of signoff/ulltick.toml on the extracted blocks
   * - M9
     - The plan's curvature arithmetic was wrong: linear branches sum to a current whose logarithm
       bends downward.
     - serious
     - The law was chosen by prediction from the stage's delay and the branch currents at nine
       combinations, not by curvature arithmetic.
     - ``tools/branch_tc.py --grid``, row ``lsb_drift``
   * - M10
     - A branch set by a threshold in weak inversion moves 24 % with 10 mV of threshold and does
       not follow the resistor corners.
     - serious
     - The translinear branch is a ratio of I1 and INEG, in which the thresholds of its four
       matched devices cancel. The law's prediction moves 1.65 to 1.82 % with every threshold
       10 mV off, but 2.85 to 2.94 % at tt with the resistor corners, because the lvt stage's own
       coefficient follows its current.
     - ``tools/branch_tc.py --robust``; the resistor corners at tt stay short of the 1.5 % target
       (design notes)
   * - M11
     - Power-down parks VBP at VDD, and the wake row sees ITOTAL only.
     - serious
     - Measured first: XNM pulls VBP to 0.7 to 0.9 V within 20 ns, and VBP then follows ITOTAL.
       A self-timed boost copy on VBP shortens the 1 % settling by 9 to 18 ns. A project row
       compares the first full-scale shot after READY with the same interval three shots later.
     - row ``first_shot`` at every corner, read from the sweep's first shots
   * - M12
     - CI had 39 CPU minutes of room, and nine drift runs and the extracted blocks add to it.
     - serious
     - CI's CPU minutes are recorded with each landing. A 10-shot sweep and a drift point were
       measured extracted before the layouts landed (29 and 22 % more for the sweep at tt and
       ss_cold). The sweep did not come back to 25 CPU minutes a corner.
     - the README's table of runs
   * - M13
     - No row catches a tap-wire slip of believable size.
     - serious
     - The line's own row holds the largest tap-delay deviation to 0.1 LSB on the extracted line
       (0.006 to 0.015 LSB). A planted tap wire with 3 fF more metal reads 0.15 LSB, and the
       sampler's own row holds the flip-flops' decision spread to 5 ps (0.5 to 2.5 ps).
     - ``tap_deviation`` and ``tap_wire_long`` in signoff/delay_line.toml, ``sampling_spread``

Attempt 4's first law had an independent review before it was built, given the specification,
the plan, the required-current table, the branch figures and the prediction. It is A1 to A5. The
law was being built while the review ran, and the review's first finding had already shown in the
first drift run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The surface was solved at 30 uA while the law runs the line at 20 to 50 uA. With an ideal
       source carrying the built current the drift is 3.9 % at ss, 1.71 V and 4.7 % at ff, 1.89 V.
     - serious
     - The line's delay is simulated at each combination's own current, and the law is predicted
       from its absolute current, calibrated on a built law's drift run.
     - row ``lsb_drift`` at nine combinations
   * - A2
     - The 2:1 tracking copy sat in triode at ff, 85 C, so the built weights were not the law's.
     - serious
     - Tracking pass and copy 32/1 at 1:1, cascode-bias diode 0.64/1. Every copy and cascode is at
       least 52 mV above Vdsat at ss_cold, ff 85 C at both supply ends and tt.
     - operating points in the design notes, row ``lsb_drift``
   * - A3
     - In 40 mismatch samples of the first law, 10 dies exceed 2 % drift. The tracking diode
       (0.84/0.15) alone gives 15.5 mV of sigma on the string voltage.
     - serious
     - Open. The drift row holds no mismatch, and the tracking path's devices are still small.
     - not covered: no mismatch drift run exists
   * - A4
     - At the law's currents the 27 C LSB is 370 ps at ss, 1.71 V and 200 ps at ff, 1.89 V, so the
       range at ff, 1.89 V is 6.4 ns.
     - minor
     - The final law narrows the spread (337 to 213 ps). The range at ff, 1.89 V is 6.8 ns, short
       of 8 ns. The specification binds the LSB at typical only.
     - row ``lsb_typical``; the datasheet's LSB table
   * - A5
     - The I1 sinks come up about 100 ns before the tracking copy, so ITOTAL goes negative after
       PD release, which costs about 100 ns of wake time.
     - minor
     - Accepted. The extracted core wakes in 266, 351 and 241 ns at tt, ss_cold and ff_hot.
     - row ``wake_up``, row ``first_shot``

The fourth landing was run again from a fresh clone and read in full, and its revised plan was
read by a fresh reviewer before the fifth attempt. Those findings are N1 to N11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At the crossings of the resistor corner against the MOS corner the drift of attempt 4 is
       2.29 to 3.04 % (ss MOS, low R and C) and 5.16 to 6.21 % (ff MOS, high R and C), and 2.08
       to 2.85 % at tt with either resistor corner (extracted core).
     - serious
     - Attempt 5 sets the line current's magnitude by a replica of the line's lvt switches in a
       block of its own (line_bias), so the resistor corner leaves it, and keeps the temperature
       law a ratio of R-defined currents. Every crossing still missed stands in
       ``signoff/pending``.
     - ``make crossings``, four crossings at three supplies (README)
   * - N2
     - On 30 fixed-seed mismatch samples at tt, 1.8 V the drift of attempt 4 reads 0.69 to
       2.32 %, 3 of 30 above 2 %, mean plus three sigma 2.85 %.
     - serious
     - The line current's mismatch is predicted from an operating-point Monte Carlo of the whole
       bias path, rail generator included (``tools/line_current.py --samples``), and measured on
       the drift bench.
     - ``make drift-mismatch`` (README)
   * - N3
     - 1085fad took 302 CPU minutes on one machine and 178 on another, and CI may land on 2 cores.
     - serious
     - The first-shot figure comes from the sweep's own run, the shot period is 80 ns, the sweep
       stops one LSB past each end, the drift deck uses KLU and the model bench runs fewer and
       cheaper transistor shots. The two-thirds target is not reached (README).
     - the README's CPU table, both trees from one machine
   * - N4
     - The wake-up's time goes to a dead reference, the start-up injection and the VNEG pass
       gate's slew.
     - minor
     - Not changed here. The line current now wakes through line_bias, whose own loop has a
       self-timed boost.
     - row ``wake_up``
   * - N5
     - ``make sim`` failed in a fresh clone, and .ci/run's pip install failed where python3 is
       the system's.
     - serious
     - The Makefile builds a virtual environment under ``build/venv`` and puts it first on PATH,
       ``make sim`` builds the control and the layout first, and .ci/run installs python3-venv.
     - ``make sim`` and .ci/run's install in a fresh clone with the system's PATH and an empty
       HOME (README)
   * - N6
     - The model bench's wake estimate read 512 ns at ss_cold against the wake bench's 336 ns.
     - minor
     - A plain average of a trapezoidal current that rings until ARM shortens the steps. The
       model bench now averages charge on the simulator's own time points and reads 337.4 ns.
     - ``tests/test_model.py``, the model bench's printed parameters
   * - N7
     - Stronger switches cannot cut the stage's current sensitivity threefold, because each
       switch is the load of the stage before it.
     - serious
     - No switch change. The magnitude follows the switches instead (N1).
     - ``tools/line_current.py``, ``make crossings``
   * - N8
     - Sizing the tracking path alone cannot meet the mismatch goal and costs wake time.
     - serious
     - Open. The bias core's devices are as drawn. line_bias adds its own copies and OTA offset,
       which the Monte Carlo includes.
     - ``make drift-mismatch``
   * - N9
     - For a coarse counter the ring laps every 33 stage delays, one of them unsampled.
     - minor
     - Not built. The coarse counter is later work.
     - open
   * - N10
     - A lap counter in the clocked control cannot count half-laps.
     - minor
     - Not built.
     - open
   * - N11
     - The crossings and the mismatch drift would add 88 to 132 CPU minutes to CI.
     - serious
     - Both stay make targets outside CI, with their results in the README.
     - the README's table of runs

line_bias, the block of the fifth attempt, had an independent review before its last sizing,
given the specification, the plan, the required-current tables, the branch figures and the
prediction of an earlier cut of the cell (eight drive copies, a wake trip at ITOTAL/16, the OTA
of the bias core). It ran its own operating points and transients on copies of the schematic.
Its findings are B1 to B6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The wake boost's trip was ITOTAL/16, while the drive current's ratio to ITOTAL spreads
       about two to one over the grid. At ss, low R, 1.71 V, 85 C the boost stayed partly on after
       wake in 11 of 16 mismatch samples and raised the line current by up to 8 %.
     - serious
     - The trip is about ITOTAL/32. At ss, low R, 1.71 V and ff, high R, 1.71 V the drive current
       is 2.3 to 3.7 times the trip current from -20 to 85 C, and the boost gate rests below
       0.2 uV (operating points of the cell as built).
     - the operating points in the design notes; ``make crossings``
   * - B2
     - With the early release, the wake at the ff, high R crossing was estimated at 487 to
       519 ns extracted.
     - serious
     - A strong-inversion OTA of the block's own with a 0.4 pF capacitor in place of 2 pF, so the
       loop slews and settles about three times faster after the boost lets go.
     - row ``wake_up``; the wake bench at the crossings (``make crossings``)
   * - B3
     - The prediction's mismatch draws ignored the seed, because ``rndseed`` in .spiceinit does not
       fix the kit's mismatch draw.
     - serious
     - Each draw's deck sets ``.options seed``.
     - ``tools/line_current.py --samples``
   * - B4
     - The predicted mismatch missed its goal, and the grid figure was for searched weights, not
       the cell as drawn.
     - serious
     - The cell was resized to the chosen weights and predicted as drawn. Its mismatch goal is
       still missed (design notes).
     - ``make drift-mismatch``
   * - B5
     - The law's copies are not pure ratios of R-defined currents: the INEG copy carries 5.3 to
       9.1 % of INEG across the grid.
     - minor
     - Accepted. The operating points of the prediction carry each copy's current as simulated.
     - ``tools/line_current.py``
   * - B6
     - The INEG copy had 7 mV of saturation margin at tt, low R, 1.71 V, -20 C.
     - minor
     - RX grew from seven to ten and a half units, so the law drop is larger. The margin is 69 mV at
       ss, low R, 1.71 V, -20 C.
     - the operating points in the design notes
