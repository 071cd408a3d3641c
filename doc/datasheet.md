# Ulltick datasheet

Ulltick is a 5-bit fine time-to-digital converter hard macro on SKY130 for a duty-cycled
time-of-flight ranging chip. The LSB is 250 ps at typical and the range is 32 LSB (8 ns). A START
edge runs down a line of 32 current-starved delay stages, and a STOP edge samples the 32 taps
into sky130_fd_sc_hd__dfxtp_1 flip-flops. Every stage is biased from ITOTAL, a sum of a
VDD-referenced tracking current, a negative-TC current and a translinear I1²/INEG current, less two
copies of the reference current, so that the LSB needs no trim. The conversion control counts the ones of the bubble-filtered thermometer code.
Between shots the macro sits in power-down and draws leakage only.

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
 START ─(50 Ω)─> [launch flop] ─> delay_line: dummy, 32 stages, dummy ─> taps T[0:31]
                                                          │
 STOP ──(50 Ω)─> [stop flop] ─> STOP tree ─> sampler: 32 × dfxtp_1 ─> tdc_ctrl
```

## Operation

PD high turns every bias branch off, forces the line's rails to the supplies and holds ARM low.
PD also clears READY and the wake count at once, even with CLK stopped. When PD falls, the bias
core starts and settles, the control counts 50 CLK cycles, and then raises ARM and READY.

The first START edge while ARM is high clocks the launch flop, which drives a step into the line
and holds it until ARM falls. The first STOP edge clocks the stop flop, whose output runs through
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
from the phase of an asynchronous input against CLK.

| Parameter | Value |
|---|---|
| PD falling to READY and ARM rising | 51 to 52 cycles (510 to 520 ns) |
| PD rising to READY and ARM falling | asynchronous, no CLK needed |
| ITOTAL within 1 % after PD falls (wake bench, worst corner) | 317 ns |
| START and STOP accepted | first rising edge of each while ARM is high |
| START pulse width | any, because the launch flop holds the step until ARM falls |
| STOP after START, codes 0 to 31 | 0 to 32 LSB (8.2 ns at tt, 11.0 ns at ss_cold) |
| STOP rising to DONE rising | 3 to 4 cycles, or 4 to 5 when START is seen one cycle after STOP |
| START rising to DONE with OVF when no STOP comes | 6 to 7 cycles |
| DONE width | 1 cycle |
| CODE and OVF | registered on the edge that raises DONE, held until the next result or PD |
| ARM low after DONE rises | 2 cycles |
| STOP to re-armed | at most 7 cycles (70 ns) |
| Shot period in the sweep bench | 100 ns, every shot converted at every corner |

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

The drift bench runs tt, ss and ff at both supply ends and at -20, 0, 27, 55 and 85 C. The
mismatch bench runs 20 fixed-seed samples at tt.

## Results

Every figure in the first table is from the CI run of commit 03a2f67 (its values.csv and bench
logs), and is the same to the last digit in the earlier CI run of 27f22b7, whose circuits are the
same. The bias core is simulated extracted (C only, from the layout script), and the line and the
sampler on their schematics with estimated wire loads. The tap and control flip-flops are the
kit's transistor netlists. No figure in this table comes from the model. A blank cell is a corner
that the bench does not run.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Missing codes, 73-shot sweep | 0 | 0 | 0 | 0 | extracted core, schematic line and sampler | met |
| Code error (LSB) | ≤ 1 | 0.50 | 0.50 | 0.50 | extracted core, schematic line and sampler | met |
| Code decreases over the sweep | 0 | 0 | 0 | 0 | extracted core, schematic line and sampler | met |
| LSB, endpoint fit (ps) | 212.5 to 287.5 at tt | 255.0 | 345.1 | 204.7 | extracted core, schematic line and sampler | met |
| LSB drift from 27 C, 1.71 V (%) | ≤ 2 | 3.50 | 3.39 | 2.79 | extracted core, schematic line | **missed** |
| LSB drift from 27 C, 1.89 V (%) | ≤ 2 | 1.80 | 2.25 | 2.33 | extracted core, schematic line | **missed** at ss and ff |
| Wake-up, ITOTAL within 1 % (ns) | ≤ 500 (stretch 150) | 196 | 317 | 134 | extracted core, schematic line | met, stretch missed at tt and ss_cold |
| Settled ITOTAL (uA) | | 28.9 | 25.1 | 35.1 | extracted core, schematic line | |
| Power-down current, worse of idle and launched entry (uA) | ≤ 1 at ff_hot | 0.006 | | 0.180 | extracted core, schematic line and sampler | met |
| Active current, line idle (uA) | ≤ 200 at tt | 123.7 | | 153.3 | extracted core, schematic line and sampler | met |
| Phase margin, tracking converter (degrees) | ≥ 60 | 76.4 | 84.8 | 71.0 | extracted core, schematic line as load | met |
| Phase margin, VNEG converter (degrees) | ≥ 60 | 79.2 | 90.5 | 72.1 | extracted core, schematic line as load | met |
| Unity-gain frequency, tracking and VNEG loops (MHz) | | 34, 38 | 28, 36 | 37, 30 | extracted core, schematic line as load | |
| Start-up from a 0 V supply ramp, reference error (%) | ≤ 2 | 1e-7 | 2e-6 | 2e-5 | extracted core, schematic line | met |
| Mismatch DNL, worst of 20 samples (LSB) | ≤ 0.5 | 0.064 | | | schematic line on a 30 uA bench current | met |

The LSB drift row is missed at five of the six process and supply combinations, and only tt at
1.89 V meets it. The design notes record three bias laws with their six figures each, and the
design review (T1) shows why the present tracking law cannot reach 2 % at tt. The figures above
are the best reached. The stretch drift row (0.5 %) is missed at every combination.

The model, the logic and the control's flow were judged in the same CI run:

| Figure | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Model against transistors, largest code difference over 19 shots (LSB) | ≤ 1 | 1 | 0 | 1 | model, extracted core, schematic line and sampler | met |
| Logic bench around the model, failed checks of 1925 | 0 | 0 | | | model and RTL in Icarus | met |
| Unknown output bits after reset | 0 | 0 | | | model and RTL in Icarus | met |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 0.413, 7.183 | | | routed tdc_ctrl, OpenSTA | met |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | ≥ 0 | 0.168, 0.158 | | | routed tdc_ctrl, OpenSTA | met |
| Detailed-route violations | 0 | 0 | | | routed tdc_ctrl | met |

The flow's slow and fast corners are the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty files, which
bracket the macro's supply and temperature range. The routed control has a core of 10840 um^2
(about 104 um square) holding 5125 um^2 of placed cells before fill. The logic bench measured
READY on exactly the 52nd CLK edge after PD falls (517 ns in its first wake) and DONE on the 4th
CLK edge after STOP.

The LSB in the same run's drift bench is the mean tap delay, in ps:

| Process, supply | -20 C | 0 C | 27 C | 55 C | 85 C |
|---|---|---|---|---|---|
| tt, 1.71 V | 288.7 | 284.0 | 278.9 | 275.0 | 272.2 |
| tt, 1.89 V | 238.3 | 236.0 | 234.1 | 233.3 | 233.7 |
| ss, 1.71 V | 344.2 | 339.5 | 333.1 | 327.1 | 321.8 |
| ss, 1.89 V | 280.6 | 277.6 | 274.4 | 272.1 | 270.6 |
| ff, 1.71 V | 240.2 | 236.4 | 233.7 | 232.9 | 233.9 |
| ff, 1.89 V | 202.1 | 200.3 | 199.8 | 201.3 | 204.4 |

The LSB falls by 16 % from 1.71 to 1.89 V at tt, 18 % at ss and 15 % at ff.

### Model

The real-number model (`model/ulltick_model.sv`) takes its parameters from block runs that the
model bench makes at each corner: one START edge through the extracted bias core and the schematic
line, and two STOP edges through the schematic sampler. The figures below are those of the CI run
of 03a2f67. Delays count from the start of the 100 ps pin edge.

| Parameter (block run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled ITOTAL (uA) | 28.91 | 25.09 | 35.15 |
| ITOTAL within 1 % after PD release, 4 ns average (ns) | 204 | 319 | 133 |
| START pin to the line input (ps) | 555 | 746 | 460 |
| Mean tap-to-tap delay (ps) | 254.3 | 344.3 | 203.5 |
| Smallest and largest tap-to-tap delay (ps) | 252.3, 255.3 | 340.9, 345.9 | 202.4, 205.0 |
| STOP pin to the capture clocks, spread (ps) | 638.1, 0.1 | 877.8, 0.1 | 523.2, 0.04 |
| Capture aperture, D ahead of CLK, resolution about 2 ps (ps) | 63.2 | 110.6 | 44.4 |
| START pin to LAUNCHED, STOP pin to HIT (ps) | 310, 300 | 413, 401 | 262, 252 |
| Offset of the code 1 transition (LSB) | -0.078 | -0.065 | -0.089 |

The model converts every fourth shot of the sweep's plan (19 shots) at each corner, and the
transistors convert the same shots. The plan places every shot on an ideal transition of that
corner, so a difference of one code marks a transition that the model and the transistors place
a few ps apart. They differ by one code at 2 of 19 shots at tt, none at ss_cold and 4 at ff_hot.

`make model-fine` runs the model over intervals 1/16 LSB apart at each corner, outside CI. Its
DNL and INL hold the line's systematic tap spread only, not its mismatch, which the mismatch bench
covers.

| Figure (model, `make model-fine` on the tree of 5eba740) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest DNL magnitude (LSB) | 0.063 | 0.061 | 0.061 |
| Largest INL magnitude (LSB) | 0.063 | 0.061 | 0.044 |
| Endpoint-fit LSB (ps) | 254.3 | 343.6 | 203.1 |
| Shots, CPU minutes (block runs and model) | 578, 2.4 | 578, 2.9 | 578, 2.5 |

Each DNL and INL figure is one step of the fine sweep, so the model's DNL and INL lie within its
resolution. The tap-to-tap spread of the block runs puts the line's own systematic DNL near
0.01 LSB.

### Simulation effort

| Run | Wall time | CPU time |
|---|---|---|
| Whole CI (`.ci/run` in a clean clone on 8 cores), commit 03a2f67 | 25.7 min | 135.2 min |
| Repeated-shot sweep, 73 shots, each corner, in that run | | 22.0 to 22.1 min |
| Model bench, block runs and 19 transistor shots, each corner, in that run | | 8.3 min |
| OpenROAD flow of tdc_ctrl on 2 cores, in that run | 2.9 min | 4.2 min |
| Logic bench and reset test | under 1 s | under 1 s |
| Model fine sweep, each corner, outside CI | | 2.4 to 2.9 min |

### Jitter estimate

ngspice devices make no noise in a transient, so the single-shot jitter is an estimate from
.noise, made by the jitter bench with `signoff sim` outside CI at commit 5aeac2f, whose circuits
are those of 27f22b7. The bias core is extracted and the stages are schematic.

| Figure (estimate from .noise) | tt | ss_cold | ff_hot |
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

We checked the stage figure by hand at tt. The charging starve device carries 30 uA at 0.12 mS
through mid-swing, where the output slews at 6.4 V/ns, so the node carries about 4.7 fF and its
sqrt(kT/C) is 0.94 mV. The device's thermal noise integrated over a 125 ps ramp gives about 2 mV
on that node, 0.3 ps for one transition and 0.4 ps for the stage's two, against 0.56 ps from
.noise. Poly resistors are noisy in this .noise. A res_high_po unit reads 1.00 of 4kTR at every
corner, and the bench fails otherwise.

## Curves

The plots below are generated by `make datasheet-plots` from the build folder of the CI run of
03a2f67, with the model's fine sweep (`make model-fine`) for its DNL and INL, and each names its
run in its title.

![LSB over temperature](plots/lsb_temperature.png)

![Code transfer](plots/code_transfer.png)

The sweep steps the interval by half an LSB, so a transition is placed to a quarter of an LSB. At
every corner each code spans exactly two shots, and the sweep's DNL and INL are zero within that
resolution.

![Sweep DNL and INL](plots/dnl_inl_sweep.png)

![Model DNL and INL](plots/dnl_inl_model.png)

![ITOTAL after PD release](plots/wake_itotal.png)

The bias core layout (101 x 146 um) is drawn by the layout script and passed DRC and LVS in the
bias core's own sign-off run on the tree of 27f22b7.

![Bias core layout](bias_core_layout.png)
