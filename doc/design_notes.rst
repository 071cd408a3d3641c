Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design carries.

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
