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

This sheet's tables and curves below are from the CI run of abcc2a4 (attempt 4, the line on
ITOTAL directly) unless a table names another run. The rows of the present macro (attempt 5,
line_bias between the bias core and the line) are in the README's Results, from the CI run of
60383e8: LSB 279.7 ps at tt, drift 0.38 to 1.46 % at the nine locked combinations, wake-up of the
line current 282, 399 and 207 ns, active current 194.2 uA, power-down 0.413 uA, and code error
0.70, 0.66 and 0.42 LSB at tt, ss_cold and ff_hot. The curves have not been redrawn for attempt 5.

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
START and STOP pins. The START and STOP paths are balanced so that no offset is trimmed.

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
from the CI run of abcc2a4 (extracted bias core, schematic line and sampler).

| Parameter | Value |
|---|---|
| PD falling to READY and ARM rising | 51 to 52 cycles (510 to 520 ns) |
| PD rising to READY and ARM falling | asynchronous, no CLK needed |
| ITOTAL within 1 % after PD falls (wake bench, worst corner) | 336 ns (ss_cold) |
| START and STOP accepted | first rising edge of each while ARM is high |
| START pulse width | any, because the launch flop holds the step until ARM falls |
| STOP after START, codes 0 to 31 | 0 to 32 LSB (8.6 ns at tt, 11.0 ns at ss_cold, 6.9 ns at ff_hot) |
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

Every figure in the first table is from the CI run of abcc2a4 (its values.csv and bench logs).
The bias core is simulated extracted (C only, from the layout script), and the line and the
sampler on their schematics with estimated wire loads. The tap and control flip-flops are the
kit's transistor netlists. No figure in this table comes from the model. A blank cell is a corner
that the bench does not run. CPU and CI times are in the README's table of runs.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Missing codes, repeated-shot sweep (74 shots at tt, 73 at ss_cold and ff_hot) | 0 | 0 | 0 | 0 | extracted core, schematic line and sampler | met |
| Code error (LSB) | ≤ 1 | 0.58 | 0.50 | 0.50 | extracted core, schematic line and sampler | met |
| Code decreases over the sweep | 0 | 0 | 0 | 0 | extracted core, schematic line and sampler | met |
| LSB, endpoint fit (ps) | 212.5 to 287.5 at tt | 268.2 | 342.4 | 215.7 | extracted core, schematic line and sampler | met |
| LSB drift from 27 C, 1.71 V (%) | ≤ 2 | 0.93 | 0.79 | 0.97 | extracted core, schematic line | met |
| LSB drift from 27 C, 1.8 V (%) | ≤ 2 | 0.97 | 0.82 | 1.03 | extracted core, schematic line | met |
| LSB drift from 27 C, 1.89 V (%) | ≤ 2 | 1.17 | 0.82 | 1.28 | extracted core, schematic line | met |
| LSB drift, stretch, all three supplies (%) | ≤ 0.5 | 0.93 to 1.17 | 0.79 to 0.82 | 0.97 to 1.28 | extracted core, schematic line | **missed** (stretch) |
| Wake-up, ITOTAL within 1 % (ns) | ≤ 500 | 212 | 336 | 195 | extracted core, schematic line | met |
| Wake-up, stretch (ns) | ≤ 150 | 212 | 336 | 195 | extracted core, schematic line | **missed** (stretch) |
| Settled ITOTAL (uA) | | 32.2 | 22.2 | 51.1 | extracted core, schematic line | |
| Power-down current, worse of idle and launched entry (uA) | ≤ 1 at ff_hot | 0.011 | | 0.206 | extracted core, schematic line and sampler | met |
| Active current, line idle (uA) | ≤ 200 at tt | 145.6 | | 214.6 | extracted core, schematic line and sampler | met |
| Phase margin, tracking converter (degrees) | ≥ 60 | 73.7 | 81.8 | 68.7 | extracted core, schematic line as load | met |
| Phase margin, VNEG converter (degrees) | ≥ 60 | 83.1 | 94.4 | 74.3 | extracted core, schematic line as load | met |
| Unity-gain frequency, tracking and VNEG loops (MHz) | | 33, 36 | 28, 34 | 35, 29 | extracted core, schematic line as load | |
| Start-up from a 0 V supply ramp, reference error (%) | ≤ 2 | 9e-6 | 1e-5 | 3e-6 | extracted core, schematic line | met |
| Mismatch DNL, worst of 20 samples (LSB) | ≤ 0.5 | 0.066 | | | schematic line on a 30 uA bench current | met |
| First full-scale shot after READY against the same interval three shots later (codes) | 0 | 0 | 0 | 0 | extracted core, schematic line and sampler | met |

The drift row is met at all nine process and supply combinations, at worst 1.28 % at ff, 1.89 V.
At tt with the resistor and capacitor corners high and low, which lie outside the locked corners,
the drift is 2.08 to 2.85 % (`make crossings` outside CI, extracted core), and that crossing
stands in `signoff/pending` (lsb_drift_rc_corners). The drift rows hold no mismatch (design
review, A3). In the drift rows, the ss_cold and ff_hot columns are the ss and ff process with the
resistors and capacitors of that corner, at the row's supply and over the whole temperature range.

The active current at ff_hot is above 200 uA, and the specification states it at typical only.
In the first_shot row the first START comes 1.7 to 1.8 ns after READY, and the first shot and the
shot three later both read code 30 at every corner. The three planted faults of the macro's
configuration (startup_removed, r4_one_unit, filter_zero_fill) and the layout fault of the bias
core (layout_pair_source) were caught in the same run.

The model, the logic and the control's flow were judged in the same CI run:

| Figure | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Model against transistors, largest code difference over 19 shots (LSB) | ≤ 1 | 1 | 0 | 1 | model, extracted core, schematic line and sampler | met |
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

The LSB in the drift bench of the same CI run is the mean tap delay, in ps (extracted core,
schematic line):

| Process, supply | -20 C | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|---|
| tt, 1.71 V | 290.9 | 289.3 | 288.2 | 288.4 | 289.7 |
| tt, 1.8 V | 269.5 | 268.0 | 266.9 | 267.2 | 268.6 |
| tt, 1.89 V | 253.6 | 251.9 | 250.7 | 250.7 | 251.9 |
| ss, 1.71 V | 339.7 | 338.5 | 337.0 | 336.5 | 337.1 |
| ss, 1.8 V | 314.0 | 312.6 | 311.4 | 311.3 | 312.3 |
| ss, 1.89 V | 294.0 | 292.6 | 291.6 | 291.6 | 292.7 |
| ff, 1.71 V | 247.2 | 246.1 | 245.7 | 246.5 | 248.1 |
| ff, 1.8 V | 229.1 | 227.8 | 227.2 | 228.0 | 229.6 |
| ff, 1.89 V | 216.0 | 214.3 | 213.3 | 213.6 | 214.9 |

The 27 C LSB from the same runs, in ps:

| Process | 1.71 V | 1.8 V | 1.89 V | Fall from 1.71 to 1.89 V |
|---|---|---|---|---|
| tt | 288.2 | 266.9 | 250.7 | 13.0 % |
| ss | 337.0 | 311.4 | 291.6 | 13.5 % |
| ff | 245.7 | 227.2 | 213.3 | 13.2 % |

The LSB falls with the supply because ITOTAL rises with it. At ff, 1.89 V the 27 C LSB of
213.3 ps gives a range of 6.8 ns, short of 8 ns. The specification binds the LSB at typical only.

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
model bench makes at each corner: one START edge through the extracted bias core and the schematic
line, and two STOP edges through the schematic sampler. The figures below are from the model
bench of the CI run of abcc2a4 (command.log and parameters.txt at each corner). Delays count from
the start of the 100 ps pin edge.

| Parameter (block run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled ITOTAL (uA) | 32.18 | 22.16 | 51.06 |
| ITOTAL within 1 % after PD release, 4 ns average (ns) | 213.7 | 512.2 | 224.9 |
| START pin to the line input (ps) | 551 | 733 | 453 |
| Mean tap-to-tap delay (ps) | 267.5 | 341.9 | 215.0 |
| Smallest and largest tap-to-tap delay (ps) | 264.4, 270.9 | 337.2, 344.0 | 212.9, 217.8 |
| STOP pin to the capture clocks, earliest and latest (ps) | 638.0, 638.1 | 877.7, 877.9 | 523.2, 523.3 |
| Capture aperture, D ahead of CLK, resolution about 2 ps (ps) | 69.0 | 126.1 | 44.4 |
| START pin to LAUNCHED, STOP pin to HIT (ps) | 311, 300 | 416, 401 | 263, 252 |
| Offset of the code 1 transition (LSB) | -0.074 | -0.053 | -0.119 |

At ss_cold that model bench put the wake time at 512 ns, against 336 ns from the wake bench on the
same core, because its 4 ns average kept part of the trapezoidal ringing of the line run. The
model bench now takes a charge mean, and gives 212.2, 337.4 and 221.7 ns at tt, ss_cold and
ff_hot (outside CI, trees of a6120ae and 64292c6, extracted core) against 212.1, 336.0 and
194.7 ns from the wake bench. The ff_hot difference comes from the device bypass of the sweep's solver options,
which the line run keeps (design notes).

The model converts every fourth shot of the sweep's plan (19 shots) at each corner, and the
transistors convert the same shots. The plan places every shot on an ideal transition of that
corner, so a difference of one code marks a transition that the model and the transistors place
a few ps apart. They differ by one code at 6 of 19 shots at tt, none at ss_cold and 4 at ff_hot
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
folder of the CI run of abcc2a4, with the bias core extracted and the line and the sampler on
their schematics. Each names its run in its title. The model's DNL and INL plot is older, as its
caption says.

![LSB over temperature](plots/lsb_temperature.png)

LSB at each process and supply from -20 to 85 C, and its change from 27 C against the 2 % limit.

![LSB over the supply](plots/lsb_supply.png)

The 27 C LSB against the supply at tt, ss and ff (drift bench).

![Code transfer](plots/code_transfer.png)

Code against the START to STOP interval at tt, ss_cold and ff_hot (sweep bench).

The sweep steps the interval by half an LSB, so a transition is placed to a quarter of an LSB. At
ss_cold and ff_hot each code spans exactly two shots. At tt code 1 spans three shots and code 3
one, a DNL of +0.5 and -0.5 LSB, which is one shot step. The mismatch bench resolves the line's
DNL more finely (0.066 LSB worst of 20 samples).

![Sweep DNL and INL](plots/dnl_inl_sweep.png)

Sweep DNL and INL, endpoint fit, with the sweep's resolution shaded.

![Model DNL and INL](plots/dnl_inl_model.png)

Model DNL and INL from `make model-fine` on the tree of 5eba740, an earlier bias core and the hvt
stage, not rerun on the present circuits.

![ITOTAL after PD release](plots/wake_itotal.png)

ITOTAL after PD release at each corner, with its 1 % band and wake time (wake bench). ITOTAL dips
below zero after release, because the I1 sinks come up before the tracking copy (design review,
A5).

The bias core layout (89.6 x 181.3 um, 69 MOS, 20 resistor units and 2 MIM capacitors) is drawn by
the layout script. It passed DRC, LVS and its own wake row (212, 336 and 194 ns, the core alone
with the rails' gate load) in the bias core's sign-off within the CI run of abcc2a4.

![Bias core layout](bias_core_layout.png)
