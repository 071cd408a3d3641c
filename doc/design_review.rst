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
     - A single-edge run gives the corner's LSB and offset first. The sweep then runs from -2 to
       +34 LSB about zero interval, widened by the offset, in half-LSB steps, 100 ns per shot.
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
       ``rtl_cases``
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
     - RTL testbench case for STOP without START, row ``rtl_cases``
   * - C2
     - PD raised and CLK then gated leaves the PD synchroniser unset, so READY stays high through
       power-down and a START 20 ns after PD release is converted on a dead bias. A PD pulse
       between two CLK edges does the same.
     - serious
     - PD high asynchronously sets the PD synchroniser and clears ARM, READY and the wake count.
       They are released synchronously.
     - RTL testbench cases for PD with CLK stopped and a PD pulse shorter than one cycle, row
       ``rtl_cases``
   * - C3
     - A START-to-STOP path offset of several LSB passed every row, because the sweep centred on
       the offset and the endpoint fit removed it again.
     - serious
     - Code error is taken against ideal transitions at k times the endpoint-fit LSB, counted from
       zero interval at the START and STOP pins. The offset is not fitted.
     - row ``code_error``; tests of ``tdc.measure.code_error`` with offsets of +4 and -1.5 LSB
