# Ulltick

Ulltick is a 5-bit fine time-to-digital converter hard macro on SKY130 for a duty-cycled
time-of-flight ranging chip. A START edge runs down a line of 32 current-starved delay stages, and
a STOP edge samples the 32 taps into sky130_fd_sc_hd flip-flops. The LSB is 250 ps and the range
8 ns. The LSB holds over temperature without trim, because every stage is biased from the sum of a
positive-TC and a negative-TC current. Between laser shots the macro sits in power-down, and it
wakes, settles and converts within 530 ns of PD falling.

```
           PD ──────────────┬──────────────────────────────┐
                            v                              v
  ┌──────────────── bias_core ─────────────────┐    ┌── tdc_ctrl (SV) ──┐
  │ delta-Vgs reference, start-up branch       │    │ wake count, arm,  │
  │ VPOS = I1·R5 ─ OTA_P ─ R2 ─> IPOS (+TC)    │    │ capture, bubble   │
  │ VNEG stack ─ OTA_N ─ R4 ─> INEG (−TC)      │    │ filter, count,    │
  │ cascode sum ─> ITOTAL                      │    │ timeout           │
  └────────────────────┬───────────────────────┘    └──┬───────┬────┬───┘
                       v ITOTAL                     ARM │  CODE[4:0], DONE, READY, OVF
                                                        v
 START ─(50 Ω)─> [launch flop] ─> delay_line: dummy, 32 stages, dummy ─> taps T[0:31]
                                                          │
 STOP ──(50 Ω)─> [stop flop] ─> STOP tree ─> sampler: 32 × dfxtp_1 ─> tdc_ctrl
```

## Results

RESULTS_TABLE

## Use

Two commands cover the work:

- `make sim` runs the repeated-shot sweep at the typical corner and prints its code transfer.
- `make check` runs the tests, then `signoff run` on every configuration in `signoff/`.

`signoff` is a tool the project needs; it is installed on the project's machines and is not part
of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows or
parts stand in `signoff/pending`, the run ends in `SIGNOFF OPEN`, and CI prints that list. The
other tools are ngspice 45 with its d_cosim code model and `ivlng.so`, Icarus Verilog 13, the
sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib.

Other targets: `make rtl` builds the control for d_cosim, `make bias-tc` runs the bias core's
temperature bench at tt, ss_cold and ff_hot, and `make tables` rebuilds the gm/ID and stage delay
tables in `doc/tables`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| PD | in | power-down, active high, asynchronous to the bias core, synchronised in tdc_ctrl |
| CLK | in | controller clock, 100 MHz |
| RST_N | in | asynchronous reset, synchronous release |
| START, STOP | in | timing edges |
| CODE[4:0] | out | result, valid while DONE is high |
| DONE | out | one CLK cycle per conversion |
| READY | out | bias settled and line armed, 510 to 520 ns after PD falls |
| OVF | out | the edge passed all 32 stages |

## Operation

PD high turns every bias branch off, drives the line's VBN rail to VDD and VBP to VSS, and holds
ARM low, so only leakage flows. PD high also sets the PD synchroniser and clears ARM, READY and the
wake count at once, even with CLK stopped. After PD falls, the control counts 50 CLK cycles and
then raises ARM and READY.

START clocks a dfrtp_1 launch flop (D and RESET_B on ARM) that drives the line, so the line holds a
step until ARM falls, whatever the START pulse width. STOP clocks an identical stop flop that drives
a three-level clkbuf_4 tree to the 32 tap flip-flops, so only the first STOP while armed samples
the line. The control synchronises both flop outputs. Once the stop flop has fired and the launch
flop is seen, it reads the held taps, applies a 3-input majority filter, counts ones, saturates to
31, sets OVF for T31 and pulses DONE. A launched line with no STOP within 4 cycles gives code 31
with OVF. A STOP with no START gives no result. In every case ARM then drops for 2 cycles, which
clears both flops and the line, and the macro re-arms.

Code k is ideally reported for intervals from k to k + 1 LSB, counted from zero interval at the
START and STOP pins. The START path (launch flop and input dummy stage) and the STOP path (stop flop
and clock tree) are balanced so that the code 0 to 1 transition sits at one LSB.

## Bias core and the specification's wording

The specification describes a rising VPOS from the PMOS stack and a falling VNEG from a second
stack. That holds in the 0.5 um, 5 V process of "Temperature Stable Time-to-Digital Converter"
(Section II), but not in SKY130 at 1.71 to 1.89 V. The pfet_01v8_lvt bins of W ≥ 1 um and
L ≥ 0.5 um have kt1 of -0.85 to -0.31 V, so the stack voltage falls with temperature wherever it
fits under the supply. In the macro the stack is therefore the negative-TC branch (VNEG = 1.17 V at
tt, 1.46 V at ss, -20 C, 1.71 V, 0.84 V at ff, 85 C), and the rising voltage is a copy of I1 on a
res_high_po resistor (VPOS = I1·R5). The ΔVgs reference, the PMOS stack, the two 5-transistor OTA
converters on res_high_po and the cascode sum are kept. In the `bias_tc` runs at tt (schematic),
IPOS moves +2333 ppm/K, INEG -2898 ppm/K and ITOTAL -629 ppm/K, and the stage delay at constant
current -361 ppm/K. R2 and R4 are set for an IPOS share of about 0.43, which gives the flattest
LSB at tt.

The ΔVgs step across R1 is 97.6 mV in the cell, not Vt·ln 8 (53.8 mV), because pfet_01v8 has a
long subthreshold tail. R1 is sized on the simulated step (24.3 kOhm for I1 = 4 uA).

## Runs

RUNS_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE: bias_core, ota5t, delay_stage, delay_line, sampler and the top level ulltick |
| `rtl/` | tdc_ctrl and the d_cosim wrapper |
| `benches/` | ngspice decks of the signoff benches and the `bias_tc` block bench |
| `tdc/` | measurement code: sweep command, figures from bench logs, code transfer |
| `tools/` | gm/ID, stage delay and sizing scripts |
| `tests/` | pytest tests of the measurement code and the RTL testbench |
| `doc/` | design review, design notes, generated tables and plots |
| `signoff/` | the configuration, the locked limits and the pending list |
