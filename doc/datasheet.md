# Ulltick datasheet

Ulltick is a 5-bit fine time-to-digital converter hard macro on SKY130 for a duty-cycled
time-of-flight ranging chip. The LSB is 250 ps at typical and the range is 32 LSB (8 ns). A START
edge runs down a line of 32 current-starved delay stages with lvt PMOS switches, and a STOP edge
samples the 32 taps into sky130_fd_sc_hd__dfxtp_1 flip-flops. The conversion control counts the
ones of the bubble-filtered thermometer code.

Every stage is biased from ITOTAL = ITRK + 0.875 INEG + 3 ISQ - 2 I1 through line_bias, which
holds the LSB over temperature without trim. line_bias keeps ITOTAL's temperature law and takes
the current's magnitude from a replica of the line's lvt switches, so the resistor corner does
not move it. ITRK is a VDD-referenced tracking current, INEG a negative-TC current
from the VNEG stack, ISQ = 2 I1²/INEG a translinear branch and I1 the reference current. Between
shots the macro sits in power-down and draws leakage only.

Unless a table names another run, every figure and curve in this sheet is from the CI run of
53a5f5b (`.ci/run` in a clean clone, empty HOME), in which the bias core, the delay line and the
sampler are drawn and simulated extracted (C only) and line_bias is still a schematic with
estimated wire loads.

```
           PD ──────────────┬──────────────────────────────┐
                            v                              v
  ┌──────────────── bias_core ─────────────────┐    ┌── tdc_ctrl (SV) ──┐
  │ delta-Vgs reference (I1), start-up branch  │    │ wake count, arm,  │
  │ tracking converter ─ RT ─> ITRK (+TC)      │    │ capture, bubble   │
  │ VNEG stack ─ OTA_N ─ R4 ─> INEG (−TC)      │    │ filter, count,    │
  │ translinear loop ─> ISQ = 2·I1²/INEG       │    │ timeout           │
  │ ITRK + 0.875 INEG + 3 ISQ − 2 I1 ─> ITOTAL │    │                   │
  └────────────────────┬───────────────────────┘    └──┬───────┬────┬───┘
                       v ITOTAL                     ARM │  CODE[4:0], DONE, READY, OVF
                                                        v
 START ─(50 Ω)─> [launch flop] ─> 2 × clkbuf_4 ─> delay_line: dummy, 32 stages, dummy ─> taps T[0:31]
                                                          │
 STOP ──(50 Ω)─> [stop flop] ─> STOP tree ─> sampler: 32 × dfxtp_1 ─> tdc_ctrl
```

## Operation

The bias core sums four branches into ITOTAL. ITRK is (VDD - |Vgs|)/RT through its own OTA
converter, where |Vgs| is that of a pfet_01v8_hvt diode on I1. INEG is VNEG/R4 through the VNEG
converter. ISQ comes from a translinear loop of four matched pfet_01v8_lvt, each in its own
n-well, and two NMOS copies of I1 are taken off the sum. The lvt switches make the stage delay at
a fixed current nearly independent of the supply. The I1 copies make ITOTAL rise with the supply
and the process speed, and the translinear branch gives ITOTAL the upward bend with temperature
that the stage delay has.

PD high turns every bias branch off and drives both of the line's rails to VDD, so the NMOS
starving devices stay on and the PMOS ones turn off. Minimum PD devices hold every inner node and
tap low, and ARM is held low. PD also clears READY and the wake count at once, even with CLK
stopped. When PD falls, the bias core starts and settles, and a self-timed boost copy pulls VBP
down from VDD until it nears its working level. The control counts 50 CLK cycles and then raises
ARM and READY.

The first START edge while ARM is high clocks the launch flop, which drives a step through two
clock buffers into the line and holds it until ARM falls. The first STOP edge clocks the stop flop, whose output runs through
a clock-buffer tree to the 32 tap flip-flops. The control synchronises both flop outputs, reads
the held taps, applies a 3-input majority filter, counts ones, saturates at 31, sets OVF from T31
and pulses DONE. ARM then drops for 2 CLK cycles, which clears both flops and the line, and the
macro re-arms.

Code k is ideally reported for intervals from k to k + 1 LSB, counted from zero interval at the
START and STOP pins. The START and STOP paths are balanced so that no offset is trimmed. The code 0
to 1 transition sits 0.07 to 0.24 LSB past one LSB at the three corners (model bench on the
extracted blocks, CI run of 53a5f5b, Model below).

Special cases:

- A launched line with no STOP within 4 cycles of the launch being seen gives code 31 with OVF.
- A STOP with no START gives no result. ARM drops for 2 cycles and the macro re-arms.
- Edges that arrive while ARM is low are ignored.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| PD | in | power-down, active high, asynchronous |
| CLK | in | control clock, 100 MHz |
| RST_N | in | asynchronous reset, synchronous release |
| START | in | rising edge launches the line |
| STOP | in | rising edge samples the line |
| CODE[4:0] | out | result |
| DONE | out | one CLK cycle per result |
| READY | out | bias settled and line armed |
| OVF | out | the edge passed all 32 stages, or no STOP came |

## Timing

CLK is 100 MHz. Cycle counts follow from the conversion control's RTL. A CLK cycle range comes
from the phase of an asynchronous input against CLK. The wake time and the interval range are
from the CI run of 53a5f5b (bias core, line and sampler extracted).

| Parameter | Value |
|---|---|
| PD falling to READY and ARM rising | 51 to 52 cycles (510 to 520 ns) |
| PD rising to READY and ARM falling | asynchronous, no CLK needed |
| Line current within 1 % after PD falls (wake bench, worst corner) | 399 ns (ss_cold) |
| START and STOP accepted | first rising edge of each while ARM is high |
| START pulse width | any, because the launch flop holds the step until ARM falls |
| STOP after START, codes 0 to 31 | 0 to 32 LSB (8.7 ns at tt, 11.5 ns at ss_cold, 7.0 ns at ff_hot) |
| STOP rising to DONE rising | 3 to 4 cycles, or 4 to 5 when START is seen one cycle after STOP |
| START rising to DONE with OVF when no STOP comes | 6 to 7 cycles |
| DONE width | 1 cycle |
| CODE and OVF | registered on the edge that raises DONE, held until the next result or PD |
| ARM low after DONE rises | 2 cycles |
| STOP to re-armed | at most 7 cycles (70 ns) |
| Shot period in the sweep bench | 80 ns, every shot converted at every corner |

A synchroniser flip-flop that resolves late adds one cycle to the times that start at START or
STOP.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| START and STOP drive in the benches | 50 Ω source, 100 ps edges |

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -20 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |

The drift bench runs tt, ss and ff at 1.71, 1.8 and 1.89 V, each at -20, 0, 27, 55 and 85 C and
with the resistor and capacitor corner of tt, ss_cold and ff_hot. The mismatch bench runs 20
fixed-seed samples at tt.

## Results

Every figure in the first table is from the CI run of 53a5f5b (its values.csv and bench logs). The
bias core, the delay line and the sampler are extracted (C only, from the layout scripts), with
the kit's flip-flops and buffers extracted inside the line and the sampler, and line_bias is a
schematic. The control's flip-flops are the kit's transistor netlists. No figure in this table
comes from the model. A blank cell is a corner that the bench does not run. CPU and CI times are
in the README's table of runs.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Missing codes, repeated-shot sweep (67 shots at tt and ff_hot, 68 at ss_cold) | 0 | 0 | 0 | 0 | met |
| Code error (LSB) | ≤ 1 | 0.50 | 0.50 | 0.36 | met |
| Code decreases over the sweep | 0 | 0 | 0 | 0 | met |
| LSB, endpoint fit (ps) | 212.5 to 287.5 at tt | 273.1 | 358.7 | 217.8 | met |
| LSB drift from 27 C, 1.71 V (%) | ≤ 2 | 0.67 | 0.90 | 0.74 | met |
| LSB drift from 27 C, 1.8 V (%) | ≤ 2 | 0.58 | 0.27 | 1.04 | met |
| LSB drift from 27 C, 1.89 V (%) | ≤ 2 | 1.07 | 0.41 | 1.50 | met |
| LSB drift, stretch, all three supplies (%) | ≤ 0.5 | 0.58 to 1.07 | 0.27 to 0.90 | 0.74 to 1.50 | **missed** (stretch) |
| Wake-up, line current within 1 % (ns) | ≤ 500 | 283 | 399 | 206 | met |
| Wake-up, stretch (ns) | ≤ 150 | 283 | 399 | 206 | **missed** (stretch) |
| Settled line current (uA) | | 29.8 | 19.1 | 48.0 | |
| Power-down current, worse of idle and launched entry (uA) | ≤ 1 at ff_hot | 0.026 | | 0.415 | met |
| Active current, line idle (uA) | ≤ 200 at tt | 194.6 | | 296.7 | met |
| Phase margin, tracking converter (degrees) | ≥ 60 | 73.5 | 81.6 | 68.5 | met |
| Phase margin, VNEG converter (degrees) | ≥ 60 | 82.7 | 94.0 | 73.9 | met |
| Phase margin, line_bias converter (degrees, the project's own row) | ≥ 60 | 74.2 | 75.2 | 67.7 | met |
| Unity-gain frequency, tracking and VNEG loops (MHz) | | 32, 36 | 28, 34 | 34, 29 | |
| Start-up from a 0 V supply ramp, reference error (%) | ≤ 2 | 9e-6 | 1e-5 | 3e-6 | met |
| Mismatch DNL, worst of 20 samples (LSB) | ≤ 0.5 | 0.058 | | | met |
| First full-scale shot after READY against the same interval three shots later (codes) | 0 | 0 | 0 | 0 | met |

The drawn blocks' own configurations ran in the same CI run, each on its block alone:

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Largest tap-delay deviation from the mean, extracted line, 30 uA bench current, no mismatch (LSB) | ≤ 0.1 | 0.008 | 0.006 | 0.015 | met |
| Spread of the flip-flops' decision times against STOP, extracted sampler, 0.5 ps steps (ps) | ≤ 5 | 1.0 | 2.5 | 0.5 | met |
| Bias core wake-up with the rails' gate load (ns) | ≤ 500 | 212 | 336 | 194 | met |

The drift rows run the bias core and line_bias into the line, loaded by the sampler, at five
temperatures at each process corner and supply. In the drift rows the ss_cold and ff_hot columns
are the ss and ff process with the resistors and capacitors of that corner, at the row's supply
and over the whole temperature range. At the crossings of the resistor corner against the
transistors 11 of 12 points meet 2 %, at worst 2.29 % with ff transistors and high R and C at
1.71 V (README), and under mismatch 7 of 30 fixed-seed samples exceed it. Both misses stand in
`signoff/pending`.

The active current at ff_hot is above 200 uA, and the specification states it at typical only.
In the first_shot row the first START comes 1.7 to 1.8 ns after READY, and the first shot and the
shot three later both read code 30 at every corner. The three planted faults of the macro's
configuration (startup_removed, r4_one_unit, filter_zero_fill), the layout fault of the bias core
(layout_pair_source, LVS fails) and the layout fault of the line (tap_wire_long, one tap wire
3 fF longer, the tap-deviation row fails at 0.15 LSB) were caught in the same run.

The model, the logic and the control's flow were judged in the same CI run:

| Figure | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Model against transistors, largest code difference over 9 shots (LSB) | ≤ 1 | 0 | 0 | 1 | model, extracted blocks | met |
| Logic bench around the model, failed checks of 1925 | 0 | 0 | | | model and RTL in Icarus | met |
| Unknown output bits after reset | 0 | 0 | | | model and RTL in Icarus | met |
| RTL testbench of the control, failed checks of 437 | 0 | 0 | | | RTL in Icarus | met |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 0.413, 7.183 | | | routed tdc_ctrl, OpenSTA | met |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 0.168, 0.158 | | | routed tdc_ctrl, OpenSTA | met |
| Detailed-route violations | 0 | 0 | | | routed tdc_ctrl | met |

The flow's slow and fast corners are the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty files, which
bracket the macro's supply and temperature range. The routed control has a core of 10840 um^2
(about 104 um square) holding 5125 um^2 of placed cells before fill. The logic bench checks that
READY rises on exactly the 52nd CLK edge after PD falls and within 530 ns, and that DONE rises on
the 4th CLK edge after STOP.

### LSB over temperature and supply

The LSB in the drift bench of the same CI run is the mean tap delay, in ps (all three drawn
blocks extracted, schematic line_bias):

| Process, supply | -20 C | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|---|
| tt, 1.71 V | 302.4 | 301.7 | 300.4 | 299.5 | 299.6 |
| tt, 1.8 V | 270.8 | 270.6 | 270.3 | 270.6 | 271.9 |
| tt, 1.89 V | 247.1 | 247.1 | 247.3 | 248.1 | 249.9 |
| ss, 1.71 V | 355.7 | 355.6 | 353.9 | 351.9 | 350.7 |
| ss, 1.8 V | 319.1 | 319.0 | 318.3 | 317.7 | 318.0 |
| ss, 1.89 V | 291.3 | 291.3 | 291.0 | 291.2 | 292.2 |
| ff, 1.71 V | 260.6 | 259.7 | 258.6 | 258.4 | 259.2 |
| ff, 1.8 V | 233.2 | 232.9 | 232.8 | 233.6 | 235.3 |
| ff, 1.89 V | 212.7 | 212.6 | 212.9 | 214.1 | 216.1 |

The 27 C LSB falls by about 18 % from 1.71 to 1.89 V at each process corner (300.4 to 247.3 ps
at tt), because the line current follows the switches' drive. At ff, 1.89 V the 27 C LSB of
212.9 ps gives a range of 6.8 ns, short of 8 ns. The specification binds the LSB at typical only.

### Bias branches

The branch currents below are from the `bias_tc` bench (`make bias-tc` outside CI, schematic
core) at tt, 1.8 V, in uA:

| Branch | -20 C | 27 C | 85 C |
|---|---|---|---|
| ITRK | 19.25 | 21.50 | 23.89 |
| 0.875 INEG | 11.02 | 9.80 | 8.11 |
| 3 ISQ | 5.09 | 8.66 | 13.88 |
| I1, of which two copies are taken off the sum | 3.37 | 3.84 | 4.21 |
| ITOTAL into the line | 28.58 | 32.20 | 37.31 |

Over the nine process and supply combinations of the same runs, the 27 C ITOTAL runs from
24.48 uA (ss, 1.71 V) to 43.66 uA (ff, 1.89 V).

### Model

The real-number model (`model/ulltick_model.sv`) takes its parameters from block runs that the
model bench makes at each corner: one START edge through the extracted bias core, line_bias and
the extracted line, loaded by the extracted sampler, and two STOP edges through the extracted
sampler. The figures below are from the model bench of the CI run of 53a5f5b (command.log and
parameters.txt at each corner). Delays count from the start of the 100 ps pin edge.

| Parameter (block run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled line current (uA) | 29.88 | 19.15 | 48.00 |
| Line current within 1 % after PD release, charge mean (ns) | 283.1 | 404.3 | 219.9 |
| START pin to the line input, through the two skew buffers and the input dummy (ps) | 1033 | 1467 | 816 |
| Mean tap-to-tap delay (ps) | 272.6 | 357.5 | 218.3 |
| Smallest and largest tap-to-tap delay (ps) | 268.2, 276.6 | 348.1, 362.4 | 213.1, 221.7 |
| STOP pin to the capture clocks, earliest and latest (ps) | 1068.5, 1068.8 | 1538.5, 1539.0 | 850.6, 850.9 |
| Capture aperture, D ahead of CLK, resolution about 2 ps (ps) | 85.5 | 167.1 | 48.9 |
| START pin to LAUNCHED, STOP pin to HIT (ps) | 506, 511 | 722, 722 | 413, 413 |
| Offset of the code 1 transition (LSB) | 0.179 | 0.239 | 0.066 |

In an earlier CI run (abcc2a4, attempt 4) the model bench put the wake time at ss_cold at 512 ns,
against 336 ns from the wake bench on the same core, because its 4 ns average kept part of the
trapezoidal ringing of the line run. The model bench has since taken a charge mean, and in the run
above it reads 283, 404 and 220 ns against 283, 399 and 206 ns from the wake bench.

The model and the transistors convert 9 shots 4 LSB apart at each corner, from STOP one LSB
ahead of START to about 31 LSB, each on an ideal transition of that corner, so a difference of
one code marks a transition that the two place a few ps apart. They agree at every shot at tt and
ss_cold, and differ by one code at 8 of 9 shots at ff_hot, where the model reads one code lower
(compare.csv of the same run).

`make model-fine` runs the model over intervals 1/16 LSB apart at each corner, outside CI. Its
DNL and INL hold the line's systematic tap spread only, not its mismatch, which the mismatch bench
covers. It was last run on the tree of 5eba740, with an earlier bias core (attempt 2) and the hvt
stage, and has not been rerun on the present circuits, so its figures describe that design only.

| Figure (model, `make model-fine` on the tree of 5eba740, earlier core and stage) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest DNL magnitude (LSB) | 0.063 | 0.061 | 0.061 |
| Largest INL magnitude (LSB) | 0.063 | 0.061 | 0.044 |
| Endpoint-fit LSB (ps) | 254.3 | 343.6 | 203.1 |
| Shots | 578 | 578 | 578 |

Each DNL and INL figure there is one step of the fine sweep, so that model's DNL and INL lie
within its resolution.

### Jitter estimate

ngspice devices make no noise in a transient, so the single-shot jitter is an estimate from
.noise. It was made by the jitter bench with `signoff sim` outside CI on the tree of 5aeac2f,
whose circuits are an earlier bias core (attempt 2) and the hvt stage, with the bias core
extracted and the stages schematic. It has not been rerun on the lvt stage and the present bias
core, so every figure in this section describes the earlier design.

| Figure (estimate from .noise, tree of 5aeac2f, earlier core and stage) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stage delay from the bench's own edge (ps) | 245 | 335 | 196 |
| Output slew at mid-swing (V/ns) | 6.4 | 5.0 | 8.0 |
| Held stage output noise above 1/(2π t_d) (mV rms) | 3.6 | 1.0 | 4.2 |
| One stage (fs rms) | 559 | 196 | 526 |
| 32 stages, own noise (ps rms) | 3.2 | 1.1 | 3.0 |
| ITOTAL noise from 1 kHz to 1/(2T), sigma_I / I (ppm) | 1302 | 1091 | 1429 |
| 32 stages, bias noise (ps rms) | 10.2 | 11.7 | 9.0 |
| Full scale, both parts (ps rms) | 10.7 | 11.7 | 9.5 |

We estimate the two parts as follows:

- Stage noise. One delay stage, biased from the line's own rails and loaded as a tap, is held
  with its output at VDD/2 by a slow servo on its input. Its output noise is integrated from
  1/(2π t_d) to 100 GHz, with t_d the stage delay, and divided by the output slew at mid-swing
  from a transient of an identical stage driven by a stage. Below that frequency the held stage
  shows its DC gain (about 280 at tt), which a switching stage never builds up within one edge,
  so that part is left out. The stage parts add in power, so they grow as the square root of
  the number of stages.
- Bias noise. The noise of ITOTAL is integrated from 1 kHz to 1/(2T), with T the full-scale
  time of 32 stage delays (64 MHz at tt). Slower noise scales every tap together, so its jitter
  at code k is k LSB sigma_I / I. Faster noise averages out along the line. This takes the tap
  delay as inversely proportional to the current, which overstates it.

The bias part dominates at every corner. Both parts are rough. Moving the stage band's lower
edge by a factor of 2 moves the stage part by about a factor of 2, and the bias part depends on
where the band ends, close to a peak of the ITOTAL noise near 60 MHz.

## Curves

The plots below are drawn by `tools/datasheet_plots.py` (`make datasheet-plots`) from the build
folder of the CI run of 53a5f5b, with the bias core, the line and the sampler extracted. Each
names its run in its title. The model's DNL and INL plot is older, as its caption says.

![LSB over temperature](plots/lsb_temperature.png)

LSB at each process and supply from -20 to 85 C, and its change from 27 C against the 2 % limit.

![LSB over the supply](plots/lsb_supply.png)

The 27 C LSB against the supply at tt, ss and ff (drift bench).

![Code transfer](plots/code_transfer.png)

Code against the START to STOP interval at tt, ss_cold and ff_hot (sweep bench).

The sweep steps the interval by half an LSB, so a transition is placed to a quarter of an LSB.
In this run every code spans exactly two shots at every corner, so the sweep's DNL and INL are
zero at its resolution. The mismatch bench resolves the line's DNL more finely (0.058 LSB worst of
20 samples).

![Sweep DNL and INL](plots/dnl_inl_sweep.png)

Sweep DNL and INL, endpoint fit, with the sweep's resolution shaded.

![Model DNL and INL](plots/dnl_inl_model.png)

Model DNL and INL from `make model-fine` on the tree of 5eba740, an earlier bias core and the hvt
stage, not rerun on the present circuits.

![ITOTAL after PD release](plots/wake_itotal.png)

The wake bench's current after PD release at each corner, with its 1 % band and wake time. It is
the line current, line_bias's output, which the plot's title still calls ITOTAL. It dips a few uA
below zero for some ns before it rises, and we have not traced that dip in the present circuit.

## Layout and floorplan

The bias core, the delay line and the sampler are drawn by their layout scripts and passed the
sign-off's DRC (the kit's KLayout deck and Magic), LVS (netgen) and extraction in their own
sign-off within the CI run of 89f6c3a. That DRC does not report the enclosure of diffusion and tap
by their implant (nsd.5a and psd.5a, 0.125 um); the project's own check of both rules
(`make implants`) counts no miss in the three blocks in the same run. line_bias is not drawn
yet.

| Block | Size (um) | Area (um2) | Contents |
|---|---|---|---|
| Bias core | 89.6 x 181.3 | 16245 | 69 MOS, 20 resistor units, 2 MIM capacitors |
| Delay line | 358.3 x 19.3 | 6914 | 34 stages at a 9.2 um pitch, rail generator, launch flop, two skew buffers, load flop |
| Sampler | 298.6 x 9.6 | 2867 | 32 tap flip-flops at 9.2 um, stop flip-flop, 11 clkbuf_4 in an H-tree |
| tdc_ctrl | 107.5 x 107.5 | 11546 | routed by the OpenROAD flow |

The line sits on the sampler, each tap port on its flip-flop's D column. The bias core and
line_bias sit left of the line's input end, and tdc_ctrl under the sampler's left part, between
the launch and the stop flip-flops. The macro's bounding box is about 460 x 185 um (0.085 mm2)
until line_bias is drawn. The wires between the blocks are estimates with their lengths on this
floorplan (`cells/ulltick.spice`).

![Bias core layout](bias_core_layout.png)

![Input end of the delay line](delay_line_layout.png)

The input end of the delay line: the rail generator with its straps, the launch flop and the two
skew buffers in the port row, the load flop under the input dummy, and the first stages.

![First eight slots of the sampler](sampler_layout.png)

The sampler's first eight slots: the tap flip-flops, the level-2 and level-3 clock buffers and
the met3 branches of the tree.
