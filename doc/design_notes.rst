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

Benches
-------

- **A missing control build does not stop ngspice.** With the .vvp path unresolved, ngspice only
  warns of mismatched XSPICE input counts and runs on with READY low. The sweep treats that
  message as an error and requires READY to rise.
- **Time step.** ngspice caps its internal step at the TSTEP of ``tran``. A 20 ps TSTEP made the
  whole-macro run about 3.5 times slower than 100 ps. The repeated-shot deck uses 1 ns, which
  gave the same codes as 0.2 ns on a ten-shot run at tt in 30% less CPU time, because the
  line edges are resolved by the truncation-error control anyway.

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
