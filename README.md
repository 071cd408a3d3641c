# Ulltick

Ulltick is a 5-bit fine time-to-digital converter hard macro on SKY130 for a duty-cycled
time-of-flight ranging chip. A START edge runs down a line of 32 current-starved delay stages, and
a STOP edge samples the 32 taps into sky130_fd_sc_hd flip-flops. The LSB is 250 ps and the range
8 ns. The LSB holds over temperature without trim, because every stage is biased from the sum of a
positive-TC and a negative-TC current, whose magnitude a replica of the stages' own switches sets.
Between laser shots the macro sits in power-down. It wakes and settles within 530 ns of PD falling,
when READY rises, and each code follows its STOP by 3 to 4 CLK cycles, when DONE rises. PD raised
before DONE drops the shot with no result.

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
                       v ITOTAL, ITRK and INEG gates ARM │  CODE[4:0], DONE, READY, OVF
  ┌──────────────── line_bias ─────────────────┐        │
  │ RX·(ITOTAL/4 − ITRK copy − INEG copy)       │        │
  │ held across 20 lvt switch replicas ─> I_line│        │
  └────────────────────┬───────────────────────┘        │
                       v I_line                          v
 START ─(50 Ω)─> [launch flop] ─> 2 × clkbuf_4 ─> delay_line: dummy, 32 stages, dummy ─> taps T[0:31]
                                                          │
 STOP ──(50 Ω)─> [stop flop] ─> STOP tree ─> sampler: 32 × dfxtp_1 ─> tdc_ctrl
```
## Results

Every figure below is from the CI run of commit 53a5f5b (`.ci/run` in a clean clone with an empty
HOME, 2026-12-25), which ended in `SIGNOFF PASS` for all four configurations. The bias core, the
delay line and the sampler are drawn and simulated extracted (C only, from `make layout`, kit
cells included), and line_bias is a schematic with estimated wire loads. model_agreement compares
the model with transistors, logic_bench and logic_reset run the model and the RTL in Icarus, and
the flow rows come from the routed tdc_ctrl. The wake row reads the line current, the output of
line_bias. The CI run of 89f6c3a, whose one change to a circuit is the implant at the ends of the
line's tap strips (Magic's extraction of the line is byte-identical), gave every figure of this
section again (its values.csv files, read row by row).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, function_corners (missing codes) | 0 | 0 | 0 | 0 | met |
| code_error (LSB) | ≤ 1 | 0.50 | 0.50 | 0.36 | met |
| monotonic (steps) | 0 | 0 | 0 | 0 | met |
| lsb_typical (ps, endpoint fit) | 212.5 to 287.5 | 273.1 | | | met |
| lsb_drift (%), 1.71 V | ≤ 2 | 0.67 | 0.90 | 0.74 | met |
| lsb_drift (%), 1.8 V | ≤ 2 | 0.58 | 0.27 | 1.04 | met |
| lsb_drift (%), 1.89 V | ≤ 2 | 1.07 | 0.41 | 1.50 | met |
| wake_up (ns) | ≤ 500 | 283 | 399 | 206 | met |
| pd_current (uA), the worse of idle and launched entry | ≤ 1 | | | 0.415 | met |
| active_current (uA) | ≤ 200 | 194.6 | | | met |
| mismatch_dnl (LSB, 20 seeds, extracted line) | ≤ 0.5 | 0.058 | | | met |
| pm_pos, tracking converter (degrees) | ≥ 60 | 73.5 | 81.6 | 68.5 | met |
| pm_neg (degrees) | ≥ 60 | 82.7 | 94.0 | 73.9 | met |
| pm_line, line_bias converter (degrees, the project's own row) | ≥ 60 | 74.2 | 75.2 | 67.7 | met |
| startup (%) | ≤ 2 | 9e-6 | 1e-5 | 3e-6 | met |
| model_agreement (LSB, largest code difference over 9 shots) | ≤ 1 | 0 | 0 | 1 | met |
| logic_bench (failed checks of 1925) | 0 | 0 | | | met |
| logic_reset (unknown output bits) | 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow (ns) | ≥ 0 | 0.413, 0.168 | | | met |
| flow_setup_fast, flow_hold_fast (ns) | ≥ 0 | 7.183, 0.158 | | | met |
| flow_route (violations) | 0 | 0 | | | met |
| rtl_cases (failed checks, the project's own row) | 0 | 0 | | | met |
| first_shot (code difference, the project's own row) | 0 | 0 | 0 | 0 | met |
| lsb_drift_stretch (%) | ≤ 0.5 | 1.07 | 0.90 | 1.50 | missed (stretch) |
| wake_up_stretch (ns) | ≤ 150 | 283 | 399 | 206 | missed (stretch) |

Each drawn block's own configuration passed the sign-off's DRC (the kit's KLayout deck and
Magic), LVS (netgen), extraction and its own row on the block alone in the same run:

| Configuration and row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_core: wake_up, the core with the rails' gate load (ns) | ≤ 500 | 212 | 336 | 194 |
| delay_line: tap_deviation, largest tap delay from the mean, 30 uA bench current, no mismatch (LSB) | ≤ 0.1 | 0.008 | 0.006 | 0.015 |
| sampler: sampling_spread, spread of the 32 flip-flops' decision times against STOP, 0.5 ps steps (ps) | ≤ 5 | 1.0 | 2.5 | 0.5 |

The five planted faults were caught: startup_removed (wake_up fails), r4_one_unit (one R4 unit in
place of eleven, active_current fails), filter_zero_fill (the bubble filter reads 0 below T0,
logic_bench fails), layout_pair_source (one delta-Vgs unit drawn without source contacts, LVS fails
in the bias core's own run) and tap_wire_long (one tap wire drawn with 3 fF more metal, which LVS
cannot see, so tap_deviation fails in the line's own run, 0.15 LSB at tt). first_shot is read
from the sweep's own first shots: the code 30 interval 1.7 to 1.8 ns after READY, its neighbours
at +-0.25 LSB, and the same interval three shots later.

Against the CI run of 5ca6ffe, whose line and sampler were schematics with estimated wire loads,
the code error fell from 0.80, 0.75 and 0.42 LSB to 0.50, 0.50 and 0.36, and the LSB at tt moved
from 275.0 to 273.1 ps. To keep the LSB with the drawn wiring, the stage's devices are 1.4 times
their first sizes at the same current density, and two clkbuf_4 in the START path give back the
drawn STOP tree's extra delay (design notes). The drift is much as it was, at worst 1.50 %
against 1.46 %.

The endpoint-fit LSB is 358.7 ps at ss_cold and 217.8 ps at ff_hot. The specification binds the
LSB at typical only. The drift rows run the bias core and line_bias into the line, loaded by the
sampler, at five temperatures at each process corner and supply. The LSB in the same CI run, in
ps:

| Corner, supply | -20 C | 0 C | 27 C | 55 C | 85 C |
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

The drift row is met at all nine combinations. At the crossings of the resistor corner against the
transistors 11 of 12 points meet 2 %, and ff transistors with high R and C at 1.71 V read 2.29 %
(`make crossings`, tree of b01394c), against 2.16 % with the schematic line. Under mismatch, on
30 fixed-seed samples at tt, 1.8 V (`make drift-mismatch`, seeds 30001 to 30030, the same tree),
the drift reads 0.43 to 3.49 %, mean 1.56 %, sigma 0.77 %, and 7 of 30 samples exceed 2 %. Both
misses, and the active current of 216.2 uA at tt with low R and C, stand in `signoff/pending`.
The LSB still falls 18 % from 1.71 to 1.89 V at tt, because the line current follows the
switches' drive.

![Code transfer at tt](doc/code_transfer_tt.png)

The plot was generated by `python3 -m tdc.transfer` from the tt sweep of the CI run of 53a5f5b.
The datasheet (`doc/datasheet.md`) has the curves at every corner, the LSB over the supply, the
model's parameters and the bias branches.

## Use

Two commands cover the work:

- `make sim` builds the control and the three drawn blocks' layouts, then runs the repeated-shot sweep at
  the typical corner and prints its code transfer.
- `make check` runs the tests and the implant enclosure check of the three drawn layouts, then `signoff run` on
  every configuration in `signoff/`.

`signoff` is a tool the project needs; it is installed on the project's machines and is not part
of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending`, the run ends in `SIGNOFF OPEN`, and CI prints that list. The other tools
are ngspice 45 with its d_cosim code model and `ivlng.so`, Icarus Verilog 13, the sky130A PDK
under `$PDK_ROOT`, Magic, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with its venv module (Debian's python3-venv), and git, with which a
planted layout test applies its patch.

The Makefile installs the Python packages of `requirements.txt` into its own environment in
`build/venv` the first time a target needs them, and again when that file changes (`make venv`
does only that). It puts `build/venv/bin` first on PATH, so its recipes and the commands that
signoff runs from the configurations use that environment. A command run outside make needs the
same PATH.

Other targets: `make rtl` builds the control for d_cosim, `make layout` draws the bias core, the line and the
sampler into `build/gds/` (`make layout-png` redraws their pictures, `make implants` checks their
implant enclosure), `make flow` runs the control's OpenROAD flow into `build/flow`,
`make model-fine` runs the model's fine sweep at the three corners, `make datasheet-plots RUN=... LABEL=...` redraws the datasheet's curves from a signoff
build folder (with `MODEL_FINE=build/model_fine MODEL_LABEL=...` the model's DNL and INL too), `make bias-tc` runs the bias core's branch and temperature bench at tt, ss_cold and ff_hot at 1.71, 1.8 and 1.89 V (schematic core),
and `make tables` rebuilds the gm/ID and stage delay tables in `doc/tables`.
`python3 tools/required_current.py` rebuilds the table of bias current needed for a constant tap
delay.

`make crossings` runs the short benches at the crossings of the specification's ranges, and the
drift bench where the MOS corner crosses the resistor and capacitor corner (ss with both low, ff
with both high, tt with each) at 1.71, 1.8 and 1.89 V. It prints the drift and the 27 C LSB of
every drift run against the lsb_drift limit, and fails if a run gave no figure.
`make drift-mismatch` runs the drift bench at tt, 1.8 V on 30 mismatch samples drawn with `--seed 3`,
away from the default draw of CI's mismatch row, and prints their spread, mean, sigma, mean + 3
sigma and the count above the limit, where a sample without a figure counts as a miss. Both stay
outside CI and use `JOBS` cores (3). `SAMPLES=2`, or one corner in `DRIFT_CORNERS` and one supply
in `DRIFT_SUPPLIES`, gives a short check.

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

PD high turns every bias branch off, drives both of the line's rails to VDD, so the NMOS starving
devices stay on and the PMOS ones turn off, holds every inner node and tap low through minimum PD
devices, and holds ARM low, so only leakage flows. PD high also sets the PD synchroniser and clears ARM, READY and the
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
START and STOP pins. The START path (launch flop, two clkbuf_4 and the input dummy stage) and the
STOP path (stop flop and clock tree) are balanced so that no offset is trimmed. The code 0 to 1
transition sits 0.07 to 0.24 LSB past one LSB at the three corners (model bench on the extracted
blocks, CI run of 53a5f5b), because the tap flops' capture aperture grows at the slow corner and
the START path does not follow it. The two buffers stand for the delay that the drawn tree's wiring
adds (design notes).

## Bias core and the specification's wording

The specification describes a rising VPOS from the PMOS stack and a falling VNEG from a second
stack. That holds in the 0.5 um, 5 V process of "Temperature Stable Time-to-Digital Converter"
(Section II), but not in SKY130 at 1.71 to 1.89 V. The pfet_01v8_lvt bins of W ≥ 1 um and
L ≥ 0.5 um have kt1 of -0.85 to -0.31 V in the kit's model cards, so the stack voltage falls with
temperature wherever it fits under the supply. The stack is therefore the negative-TC branch
(INEG through R4).

The line's stages have lvt PMOS switches, so their delay at a fixed current barely moves with
the supply. Their own coefficient follows the stage current instead: the current that holds the
27 C delay rises +1364 to +2947 ppm/K at 30 uA across process and supply, and +1584 ppm/K at
20 uA to +3511 ppm/K at 50 uA along the currents of a law (`doc/tables/required_current_lvt.csv`,
`doc/tables/required_current_lvt_law1.csv`). ITOTAL is built from four R-defined branches:

| Branch | Source | At tt, 1.8 V, 27 C |
|---|---|---|
| ITRK | (VDD - \|Vgs\| of a pfet_01v8_hvt diode at the switch length on I1) / RT, own 5T OTA converter | 21.5 uA |
| 0.875 INEG | VNEG / R4, VNEG converter | 9.8 uA |
| 3 ISQ | translinear loop of four matched pfet_01v8_lvt, each in its own n-well: 2 I1²/INEG per unit | 8.7 uA |
| -2 I1 | two NMOS copies of the reference current, taken off the sum | -7.7 uA |

The shares are from the `bias_tc` bench at tt (`make bias-tc`, schematic core), whose ITOTAL into
the line is 32.2 uA. Over -20 to 85 C at the nine combinations the same bench gives ITRK +1657 to
+2569 ppm/K, I1 +2034 to +2119, ISQ +9286 to +10439, INEG -2600 to -3095 and ITOTAL +2187 to
+3037 ppm/K (end-point slopes), and the LSB on the core moves -71 to +34 ppm/K end to end.
`doc/tables/branch_currents.csv` gives the branch currents at every combination and temperature
(`tools/branch_tc.py --level 1.0`, operating points).

The two I1 copies make ITOTAL rise with the supply and the process speed by just enough to set
the stage at the current whose coefficient the sum has, and the translinear branch, at about
+9300 ppm/K, gives the upward bend that the stage has. The law was chosen by predicting each
candidate's drift from its absolute branch currents against the line's simulated delay
(`tools/branch_tc.py --grid`). The delta-Vgs reference, the PMOS stack, the 5-transistor OTA
converters on res_high_po and the cascode sum are kept. Attempts 1 to 4 are in the design notes.

The delta-Vgs step across R1 is 97.6 mV in the cell, not Vt·ln 8 (53.8 mV), because pfet_01v8 has
a long subthreshold tail. R1, R4 and RT are strings of one 7.8 um res_high_po unit, drawn in one
interdigitated array.

## Line current

ITOTAL reaches the line through line_bias (`cells/line_bias.spice`), which sets the magnitude of
the line current from the transistors and keeps its temperature law from the resistors. The
specification has the sum bias the line directly. This block is a departure from that wording,
and the delta-Vgs reference, the stacks, the converters and the cascode sum are as before.

An ITOTAL copy less copies of ITRK and INEG runs through RX, a res_high_po string from VDD. Each
of those currents is a ratio of res_high_po currents, so the drop across RX keeps the law's
temperature shape and does not move with the resistor corner. An OTA of the block's own holds
that drop across twenty of the line's lvt PMOS switches (0.84/0.35) in series, gates on VSS, in
deep triode. The replica's current is the drop times the switches' conductance, which follows the
MOS corner and the supply as the stage's needed current does. Nine copies of the drive device
carry it to the line's rail generator. A self-timed boost pulls the OTA output down after PD
falls, until the drive current passes about ITOTAL/32.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Line current (uA) | 29.8 | 19.1 | 48.0 | `wake`, CI run of 53a5f5b, drawn blocks extracted, schematic line_bias |
| Wake-up of the line current (ns) | 283 | 399 | 206 | the same |
| Phase margin of the line_bias loop (degrees) | 74.2 | 75.2 | 67.7 | `loop`, the same run |
| Active current of the macro (uA) | 194.6 | | | `supply`, the same run |

The block is a schematic with estimated wire loads, and its layout stands in `signoff/pending`.
The design notes give the attempt with its predicted and measured figures, and the design review
(B1 to B6) the review before its last sizing.

## Layout

`make layout` builds the three drawn blocks from their scripts, and CI builds them before
`signoff run`. Each block is extracted flat (C only), kit cells included, and every bench of the
macro's configuration simulates all three extracted.

The sign-off's DRC runs the kit's KLayout deck and Magic's rules, and neither reports the
enclosure of diffusion and tap by their implant, nsd.5a and psd.5a of the SkyWater periphery rules
(0.125 um): the deck has no such rule, and Magic takes a tap's kind from its implant.
`layout/implant_enclosure.py` counts both rules on a GDS and fails on a miss, and `make implants`,
a part of `make check`, runs it on the three blocks. In the CI run of 89f6c3a it counts no miss in
any of them. It does not make the rules' exception for a butting edge (nsdm meeting psdm across a
butted tap), which none of the blocks has, so such an edge would count as a miss.

| Block | Script | Size (um) | Contents |
|---|---|---|---|
| bias core | `layout/bias_core.py` | 89.6 x 181.3 | 69 MOS, 20 resistor units, 2 MIM capacitors |
| delay line | `layout/delay_line.py` | 358.3 x 19.3 | 34 stages at 9.2 um, rail generator, launch flop, two skew buffers, load flop |
| sampler | `layout/sampler.py` | 298.6 x 9.6 | 32 tap flip-flops at 9.2 um, stop flip-flop, clkbuf_4 tree of 11 buffers |
| line_bias | not drawn | | schematic with wire estimates (`signoff/pending`) |
| tdc_ctrl | `flow/run.sh` (OpenROAD) | 107.5 x 107.5 | synthesised control |

The bias core script reads the core's netlist, places the delta-Vgs pair as a 3 x 3 common
centroid with its unit in the centre and a ring of dummies, the resistor strings as one
interdigitated array with end dummies, and the OTA pairs and mirrors interdigitated, each group
in a guard ring. Devices whose body is not a supply each get their own well and ring. Resistors
and MIM capacitors come from Magic's kit generators.

The line script draws the delay stage once and steps it 34 times at the 9.2 um pitch of a
flip-flop slot. Each inverter is a column, its lvt PMOS over its NMOS on one poly line, with the
starving devices above and below, and IN, MID and OUT are short li1 links, so a stage's switching
nodes carry 0.75 fF (MID) and 1.52 fF (tap) of wiring (extracted, `signoff extract` on the tree of 4564a82). VBN, VBP, PD and the supplies run as
straps along the row, and every tap drops on an identical met2 wire to the port row at the
bottom edge. The rail generator, the launch flop, the two START skew buffers and the input
dummy's load flop sit at the input end. The stage's sizes are read from its schematic. The VDD
and VSS tap strips carry their implant 0.125 um past both ends, so the open ends at the rail
generator and at the line's end are enclosed.

The sampler script places the kit's flip-flops at the same pitch in the top row, the clkbuf_4
tree in the row below it and the stop flip-flop under the tree's root. The tree is an H-tree on
met2 and met3, so every branch of a level has the same shape and every clock pin sees the same
wire.

The macro's floorplan puts the line over the sampler, each tap port on its flip-flop's D column,
so no wire crosses between them. The bias core and line_bias sit left of the line's input end,
and tdc_ctrl under the sampler's left part, between the launch flop and the stop flop. The
wires between the blocks are estimates in `cells/ulltick.spice`, each with its length on this
floorplan. The bounding box is about 460 x 185 um (0.085 mm2), which holds until line_bias is
drawn.

![Bias core layout](doc/bias_core_layout.png)

![Input end of the delay line: rail generator, launch flop, skew buffers and the first stages](doc/delay_line_layout.png)

![First eight slots of the sampler: flip-flops, clock tree and its met3 branches](doc/sampler_layout.png)

## Model

`model/ulltick_model.sv` is a real-number SystemVerilog model of the bias core, the line and the
sampler around the same `rtl/tdc_ctrl.sv` that the macro runs through d_cosim. Its equations:

- ITOTAL is 0 while PD is high. From PD release it rises as I_settled (1 - exp(-t / tau)), with
  tau = t_wake / ln 100, so that it is within 1 % at the wake time of the block run.
- Tap k rises at t_START + (t_entry + d_0 + ... + d_k) I_settled / ITOTAL(t_START), and falls the
  same way after ARM falls. The stage delay is taken as C dV / I, which only matters while the
  bias settles.
- Capture flop k reads 1 when tap k has risen by t_STOP + t_clock,k - t_aperture.
- LAUNCHED and HIT follow the START and STOP pins by t_launch and t_hit, and tdc_ctrl does the
  rest.

Without parameters the model is the ideal 250 ps converter, which the logic bench uses. The model
bench (`python3 -m tdc.model`) measures the parameters at its own corner in three short block
runs through signoff's header and netlist: one START edge through the extracted bias core and the
line (with the sampler as load) gives I_settled, t_wake, t_launch, t_entry and the 32 tap delays,
and two STOP edges through the sampler alone, with ramps on the tap inputs at set times about
each flop's clock, give t_hit, the clock arrivals and the aperture (to about 2 ps). The model then
converts 9 intervals 4 LSB apart in Icarus, from STOP one LSB ahead of START to about 31 LSB,
the whole macro converts the same shots on transistors, and the bench prints the largest code
difference. The plan puts every shot on an
ideal transition of the corner's own offset, so the two may differ by one code where they place
that transition a few ps apart.

`make model-fine` runs the model over intervals 1/16 LSB apart at the three corners, for DNL and
INL. The model takes the tap delays of one schematic line, so these figures hold no mismatch; the
mismatch bench gives that part.

## Conversion control flow

`flow/run.sh` takes `rtl/tdc_ctrl.sv` through the stock OpenROAD-flow-scripts flow for sky130hd
(`flow/config.mk`, `flow/constraint.sdc`) at 100 MHz, with CORNERS = slow fast on the
ss_n40C_1v60 and ff_n40C_1v95 Liberty files. Those two bracket the macro's 1.71 to 1.89 V and
-20 to 85 C range, because at 1.60 V the slow cells are slower cold than hot and at 1.95 V the
fast flops are faster cold. The SDC derates late paths by 5 % and early paths by 5 %, the flow
repairs hold with a 0.1 ns margin after the clock tree, and `python3 -m tdc.flow_report` reads the
routed design's timing at each corner (one OpenROAD session per corner) and the router's
violation count. PD, RST_N, LAUNCHED, HIT and the taps are false paths, because each enters a
synchroniser or is read as held data two cycles after HIT.

## Runs

| Run | Where | Kind | Result |
|---|---|---|---|
| whole CI, final tree | `.ci/run` in a clean clone of d67422a (since 89f6c3a: one implant constant shared by the layout scripts, with identical polygons in all three GDS files, git in `.ci/run`'s installs, and documents) on 8 cores, empty HOME, nothing else of ours running, the same session as the run of 89f6c3a | all three drawn blocks extracted, schematic line_bias, model, RTL | 50.0 minutes, 220.7 CPU minutes (13100 s user, 143 s system), 264 tests passed, `make implants` no miss, `SIGNOFF PASS` for bias_core, delay_line, sampler and ulltick, five faults caught, exit 0; every row of the four values.csv files equal to the run of 89f6c3a; sweep 43.5, 41.5, 41.1, model 8.27, 7.75, 8.32 and sampling 1.93, 1.83, 1.90 CPU minutes. It ran after the run of 89f6c3a, not beside it, so the two are not a CPU ratio |
| whole CI | `.ci/run` in a clean clone of 89f6c3a (since 6fd22c2: the implant at the line's tap strip ends, the implant enclosure check and its tests) on 8 cores, empty HOME, nothing else of ours running | all three drawn blocks extracted, schematic line_bias, model, RTL | 44.9 minutes, 212.1 CPU minutes (12589 s user, 136 s system), 264 tests passed, `make implants` no nsd.5a or psd.5a miss in the three blocks, `SIGNOFF PASS` for bias_core, delay_line, sampler and ulltick, five faults caught, exit 0; every figure equal to the run of 53a5f5b; sweep 38.8, 38.9, 37.9, model 8.69, 8.68, 8.48 and sampling 1.54, 1.69, 1.74 CPU minutes (tt, ss_cold, ff_hot). No other tree ran beside it, so it is not compared with the runs below |
| whole CI, another machine | `.ci/run` in a clean clone of 83d3819 (the circuits, benches and limits of 010a068; documents changed since) on another machine, 8 cores, empty HOME, nothing else of ours running | all three drawn blocks extracted, schematic line_bias, model, RTL | 51.5 minutes, 235.7 CPU minutes (13996 s user, 145 s system), `SIGNOFF PASS` for bias_core, delay_line, sampler and ulltick, five faults caught, exit 0; every figure equal to the run of 53a5f5b; sweep 45.2, 43.6, 44.4, model 8.94, 8.28, 8.09 and sampling 2.17, 2.38, 2.19 CPU minutes (tt, ss_cold, ff_hot). Each bench took 1.3 to 1.9 times its CPU time in the run of 53a5f5b on another machine, and no other tree ran beside it here, so this run is not compared with those below |
| whole CI, final tree | `.ci/run` in a clean clone of 010a068 on 8 cores, empty HOME; for its first 18 minutes a `make sim` ran beside it (load about 3) | all three drawn blocks extracted, schematic line_bias, model, RTL | 46.5 minutes, 205.4 CPU minutes (12186 s user, 136 s system), `SIGNOFF PASS` for bias_core, delay_line, sampler and ulltick, five faults caught, exit 0; every figure equal to the run of 53a5f5b; sweep 39.6, 39.6, 39.4, model 8.09, 8.11, 8.17 and sampling 1.77, 1.93, 1.71 CPU minutes |
| whole CI | `.ci/run` in a clean clone of 53a5f5b on 8 cores, empty HOME, nothing else of ours running | all three drawn blocks extracted, schematic line_bias, model, RTL | 37.6 minutes, 174.7 CPU minutes (10371 s user, 113 s system), `SIGNOFF PASS` for bias_core, delay_line, sampler and ulltick, five faults caught, exit 0; sweep 33.4, 33.1, 33.8 (67, 68 and 67 shots), model 6.55, 6.58, 6.39 and sampling 1.20, 1.22, 1.22 CPU minutes (tt, ss_cold, ff_hot). On 2 cores of this machine that is about 90 minutes |
| whole CI, first run with the drawn line and sampler | `.ci/run` in a clean clone of a0118e4, empty HOME; it shared the machine with `make crossings` and `make drift-mismatch` (7 processes) | all three drawn blocks extracted, schematic line_bias, model, RTL | 52.9 minutes, 195.2 CPU minutes (11576 s user, 137 s system), `SIGNOFF PASS` for all four configurations, five faults caught, exit 0; sweep 38.2, 37.0, 37.9, model 8.20, 8.36, 8.13 and sampling 1.45, 1.52, 1.50 CPU minutes. Its drift deck still loaded the taps with schematic flip-flops (drift 0.25 to 1.79 %); every other figure equals the run of 53a5f5b |
| crossings and drift mismatch, final tree | `make crossings JOBS=3` and `make drift-mismatch JOBS=5`, outside CI, tree of b01394c (circuits and decks of 53a5f5b) | all three drawn blocks extracted, schematic line_bias | crossings drift 0.22 to 2.29 %, 11 of 12 met (ff, high R and C, 1.71 V missed); active current 216.2 uA at tt with low R and C; drift under mismatch 0.43 to 3.49 %, mean 1.56 %, sigma 0.77 %, mean plus three sigma 3.87 %, 7 of 30 above 2 %, every sample gave a figure |
| crossings and drift mismatch with the drawn line, taps loaded by schematic flip-flops | the same commands, outside CI, tree of c2a6012 | all three drawn blocks extracted in the blocks that the decks held | crossings drift 0.56 to 1.92 %, 12 of 12 met; drift under mismatch 0.46 to 2.72 %, mean 1.49 %, sigma 0.69 %, 7 of 30 above 2 %. Superseded by the row above |
| drift with the sampler as the taps' load | `signoff sim signoff/ulltick.toml drift --corner tt,ss_cold,ff_hot --at vdd=1.71,1.8,1.89`, outside CI, trees of 2adf14b and 53a5f5b | all three drawn blocks extracted | 0.25 to 1.79 % with 32 schematic flip-flops, 0.27 to 1.50 % with the extracted sampler |
| 10-shot sweep, schematic against extracted line and sampler | `signoff sim` of the sweep with `--thin 8` at tt and ss_cold, both trees' four runs started together, outside CI, trees of 36501da and 153ee96 | extracted core; schematic (without wire loads) or extracted line and sampler | 6.81 and 7.17 CPU minutes schematic, 8.80 and 8.77 extracted (29 and 22 % more); one drift point at 1.8 V took 2.22 and 2.28 CPU minutes schematic and 2.27 and 2.38 extracted, in runs that were not side by side |
| first drawn line | `signoff sim signoff/delay_line.toml taps --corner tt`, tree of e1b9306 | extracted line, 30 uA bench current | 489 ps a stage against 276 ps with the old estimates; 3.29 fF of wiring on MID and 4.70 fF on a tap (design notes) |
| stage size against wiring | `signoff sim signoff/delay_line.toml taps --schematic` on copies of the stage scaled by 1.0 to 1.4 with lumped wiring, and the drift bench on the 1.2 copy, outside CI | schematic line, 30 uA bench current | 294.4, 282.8, 273.0, 263.3, 255.1 ps a stage at 1.0 to 1.4 with 0.6 fF on MID and 2.35 fF on a tap; drift at 1.8 V 0.63, 0.34, 0.96 % at 1.2 against 0.69, 0.24, 0.96 % at 1.0 with the old estimates |
| mirror fingers | drift bench at tt, 1.8 V on copies of the 1.4 schematic with XND and XNM split in two, the PMOS starving devices split, or both, outside CI | schematic | 2.18 % unsplit, 3.28 % mirror split, 2.17 % PMOS split, 3.24 % both |
| sampling bench step cap | `signoff sim signoff/sampler.toml sampling --corner tt` with 2 and 5 ps caps, outside CI, tree of 10020db with local changes | extracted sampler | spread 1.17 ps both, each flop's decision within 0.39 ps (one step); 4.12 and 2.14 CPU minutes on a busy machine |
| `make sim` in a fresh clone | clean clone of bc271f8 with no build folder, PATH of the system's folders only, empty HOME, after the CI run of 89f6c3a (`make test` ran there) | all three drawn blocks extracted | environment, control and the three layouts built first; the sweep's tt figures of the CI run of 89f6c3a (273.1 ps, code error 0.50 LSB, no missing codes, first shot 0); 38.1 minutes, 38.2 CPU minutes (2281 s user, 10 s system), exit 0 |
| `make test` and `make sim` in a fresh clone | clean clone of 8b7a672 with no build folder, PATH of the system's folders only, empty HOME | all three drawn blocks extracted | 253 tests passed; environment, control and the three layouts built first; the sweep's tt figures of the CI run of 53a5f5b (273.1 ps, code error 0.50 LSB, no missing codes, first shot 0); 39.5 minutes, 36.7 CPU minutes, exit 0 |
| `make test` and `make sim` in a fresh clone | clean clone of 2f78a13 with no build folder, PATH of the system's folders only, empty HOME | extracted core | 223 tests passed, environment and layout built first, the sweep's tt figures of the CI run of 5ca6ffe (275.0 ps, code error 0.80 LSB, no missing codes, first shot 0), 24.3 minutes, 24.2 CPU minutes, exit 0 |
| whole CI, second side-by-side pair | `.ci/run` in fresh clones of 5ca6ffe and of 1085fad, started together on this machine (8 cores, load about 16), empty HOMEs | extracted core, schematic line_bias, model, RTL | 5ca6ffe: 54 minutes, 146.9 CPU minutes (8693 s user, 124 s system), `SIGNOFF PASS` for bias_core and for ulltick, four faults caught, exit 0; sweep 27.7, 30.0, 28.1 (67 and 68 shots) and model 6.68, 6.83, 6.46 CPU minutes (9 shots). 1085fad: 57 minutes, 221.6 CPU minutes (13172 s user, 121 s system), `SIGNOFF PASS` for both, exit 0; sweep 28.6, 30.6, 28.9, model 11.3, 11.9, 11.0 and first_shot 3.25, 3.36, 5.23 CPU minutes. Ratio 66.3 % |
| whole CI, first side-by-side pair | `.ci/run` in fresh clones of c4febc3 and of 1085fad, started together on this machine (8 cores, load about 16), empty HOMEs | extracted core, schematic line_bias, model, RTL | c4febc3: 46 minutes, 145.5 CPU minutes (8600 s user, 131 s system), `SIGNOFF PASS` for both configurations, exit 0; sweep 27.0, 28.7, 27.1 and model 6.54, 6.88, 6.53 CPU minutes (11 shots). 1085fad: 48 minutes, 201.5 CPU minutes (11977 s user, 112 s system), `SIGNOFF PASS` for both, exit 0; sweep 27.2, 29.5, 26.5, model 10.8, 11.4, 10.1 and first_shot 2.97, 3.07, 4.90 CPU minutes. Ratio 72 % |
| benches side by side | `signoff sim -j 1 signoff/ulltick.toml BENCH --corner C` for each bench and corner, both trees interleaved on 8 processes, outside CI | extracted core | the CPU table below. The supply runs at ff_hot exit 1, because `--corner` also runs the active current row there, which only holds at tt |
| mismatch budget of the line current | `python3 tools/line_mismatch.py --samples 30 --seed 30001`, outside CI, tree of 6c4a24e | schematic core, line_bias and rail generator, operating points | root-sum-square 5.07 % over line_bias and the rail generator, against 5.66 % from the muted Monte Carlo, and 2.92 % from the bias core alone (design notes) |
| drift step caps | `signoff sim signoff/ulltick.toml drift` at tt, ss_cold and ff_hot with the cap at 50 and 100 ps, outside CI, tree of 6c4a24e | extracted core | drift moved by up to 0.28 and 1.9 points against the 20 ps cap; not used |
| drift, model, sweep and mismatch checks of the CPU cuts | `signoff sim` of drift and model at tt, ss_cold and ff_hot and of the sweep at tt and ss_cold on the tree of 6b929a4, and of mismatch at tt on the tree of 5ca6ffe, outside CI | extracted core, model | drift LSBs equal to the CI run of c4febc3 to 0.001 ps; model apertures within 0.05 ps and code_diff_lsb 1, 1, 1 with 9 shots; sweep at tt 275.0 ps, code error 0.80 LSB, no missing codes, first shot 0, and at ss_cold code error 0.75 LSB, with 3 of 67 and 3 of 68 shots one code apart from the CI run at the same intervals (design notes, sweep ends); mismatch DNL 0.0663 LSB at worst, within 4e-6 LSB of the CI run |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit bab86f4 (docs, pending, tests and comments changed since 60383e8) | extracted core, schematic line_bias, model, RTL | 32.2 minutes, 173.1 CPU minutes (10276 s user, 107 s system), `SIGNOFF PASS` for bias_core and for ulltick, four faults caught, the same figures as 60383e8, exit 0. It ran on a machine with nothing else of ours running |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit 60383e8 | extracted core, schematic line_bias, model, RTL | 33.7 minutes, 153.6 CPU minutes (9122 s user, 92 s system), `SIGNOFF PASS` for bias_core and for ulltick, four faults caught, exit 0; sweep 24.3, 24.9, 23.9 and model 7.22, 7.82, 7.08 CPU minutes (tt, ss_cold, ff_hot). It shared the machine with `make crossings` and `make drift-mismatch` (load 9 to 13) |
| whole CI of 1085fad on this machine | `.ci/run` in a clean clone of 1085fad, empty HOME, the same session | extracted core, model, RTL | 71.7 minutes, 211.3 CPU minutes (12554 s user, 121 s system), `SIGNOFF PASS` for both, exit 0; sweep 29.9, 27.9, 28.0, model 12.1, 11.3, 11.5 and first_shot 3.24, 5.19, 3.10 CPU minutes. It shared the machine with the design runs of attempt 5 (load up to 17) |
| crossings, attempt 5 | `make crossings JOBS=3`, outside CI, tree of 60383e8 | extracted core, schematic line_bias | the crossing tables below; 11 of 12 drift points met |
| drift mismatch, attempt 5 | `make drift-mismatch JOBS=3`, outside CI, tree of 60383e8, seeds 30001 to 30030 | extracted core, schematic line_bias and line | 0.46 to 2.81 %, mean 1.59 %, sigma 0.65 %, mean plus three sigma 3.55 %, 8 of 30 above 2 %, every sample gave a figure |
| line current prediction | `python3 tools/line_current.py --calibrate RUN --samples 30 --table doc/tables/line_current_prediction.csv`, outside CI, tree of 60383e8, RUN the drift folder of the CI run of 1085fad | schematic core and line_bias, operating points | worst 2.51 % over the 27 points (3.21 % with each weight 2 % off); operating-point Monte Carlo 0.48 to 4.62 %, mean 1.62 %, sigma 1.01 %, 9 of 30 above 2 % |
| required current at the line_bias currents | `python3 tools/required_current.py --current-at ...`, outside CI, trees of 78240af and 60383e8 | schematic line, bench current | `doc/tables/required_current_lvt_line_bias.csv`, `required_current_lvt_line_bias_ss.csv` and their delay grids |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit abcc2a4 | extracted core, model, RTL | 30.9 minutes, 178.3 CPU minutes (10615 s user, 85 s system), `SIGNOFF PASS` for bias_core and for ulltick, four faults caught, exit 0; sweep 24.1, 25.8, 24.3, model 9.82, 10.2, 9.66 and first_shot 2.87, 2.94, 4.76 CPU minutes (tt, ss_cold, ff_hot). Its first 8 minutes shared the machine with the nine runs of `make bias-tc`. On 2 cores this is about 90 minutes of wall time |
| `make sim` in a fresh clone | clean clone of a6120ae with no build folder, PATH of the system's folders only, empty HOME; `.ci/run`'s install steps, `make test` and `make layout` passed there before | extracted core | environment, control and layout built first, exit 0, the sweep's tt figures of the CI run of abcc2a4 (268.2 ps, code error 0.58 LSB, no missing codes), 26.3 CPU minutes |
| model bench with the charge mean | `signoff sim ... model`, outside CI, trees of a6120ae (ss_cold) and 64292c6 (tt, ff_hot) | extracted core, model | wake 212.2, 337.4, 221.7 ns, code_diff_lsb 1, 0, 1; 10.1, 10.1, 10.5 CPU minutes |
| drift at nine combinations, attempt 4 as built | `signoff sim ... drift --at vdd=1.71,1.8,1.89`, outside CI, tree of ecd7959 | extracted core | the figures of the CI run of abcc2a4, 38.9 CPU minutes in all |
| drift, attempt 4 on the way | the same, trees of e0ce27b, efd66bf, effa89f | schematic, schematic, extracted core | first law 1.20 to 4.41 %, second law 0.99 to 1.78 %, second law with the saturated copies 2.46 to 3.69 % (design notes) |
| required current of the lvt stage | `python3 tools/required_current.py`, outside CI, at 30 uA and at the first law's currents | schematic line, bench current | `doc/tables/required_current_lvt.csv`, `required_current_lvt_law1.csv` and their delay grids; 17.5 and 19.7 minutes, 123 and 119 CPU minutes on 9 processes |
| drift at tt with the resistor corners | `signoff sim tools/crossings.toml drift` (`make crossings`), outside CI, tree of f9f64cd | extracted core | 2.54, 2.63, 2.85 % (high) and 2.08, 2.41, 2.45 % (low) at 1.71, 1.8, 1.89 V; in `signoff/pending` |
| bias branches at nine combinations | `make bias-tc`, outside CI, tree of f9f64cd | schematic core | the coefficients in the bias core section |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit fd96541 | extracted core, model, RTL | 23.6 minutes, 130.6 CPU minutes (7755 s user, 81 s system), every figure as in the run of 03a2f67, `SIGNOFF PASS` for bias_core and `SIGNOFF OPEN` for ulltick (only lsb_drift fails), four faults caught, exit 0; sweep 20.3, 21.2, 19.8 and model 8.38, 9.02, 8.16 CPU minutes |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit 5dc63ad | extracted core, model, RTL | 26.2 minutes, 141.5 CPU minutes (8395 s user, 89 s system), every figure as in the run of 03a2f67, `SIGNOFF PASS` for bias_core and `SIGNOFF OPEN` for ulltick (only lsb_drift fails), four faults caught, exit 0; sweep 22.9, 21.9, 21.6 and model 8.94, 8.95, 8.17 CPU minutes |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit 03a2f67 | extracted core, model, RTL | 25.7 minutes, 135.2 CPU minutes (8033 s user, 80 s system), `SIGNOFF PASS` for bias_core and `SIGNOFF OPEN` for ulltick (only lsb_drift fails), four faults caught, exit 0 |
| benches in that CI run | the same | extracted core, model, RTL | sweep 22.0, 22.0, 22.1 CPU minutes (73 shots); model 8.27, 8.32, 8.36 CPU minutes (tt, ss_cold, ff_hot); flow 2.9 minutes and 4.2 CPU minutes in its ORFS steps (NUM_CORES = 2) |
| whole CI | `.ci/run` in a clean clone on 8 cores, empty HOME, commit 27f22b7 | extracted core | 29 minutes, 126.4 CPU minutes (7526 s user, 59 s system), `SIGNOFF PASS` for bias_core and `SIGNOFF OPEN` for ulltick, exit 0 |
| sweep in that CI run | the same | extracted core | 24.3 (tt), 26.7 (ss_cold), 24.4 (ff_hot) CPU minutes, 73 shots |
| model bench while it was built | `signoff sim ... model`, outside CI, tree of eea7e1d | extracted core, model | code_diff_lsb 1, 0, 1, the same codes as the CI run; 7.0, 7.2, 7.3 CPU minutes |
| model fine sweep | `make model-fine`, outside CI, tree of 5eba740 | extracted core, model | 578 shots 1/16 LSB apart at each corner; largest DNL 0.063, 0.061, 0.061 LSB and INL 0.063, 0.061, 0.044 LSB (tt, ss_cold, ff_hot), each within one step; 2.4, 2.9, 2.5 CPU minutes. A first run on the tree of df529e3 gave the same figures. Before that, a fine conversion by hand with the first model testbench was stopped after 12 CPU minutes unfinished; that testbench scheduled a STOP that leads START in the past (design notes) |
| flow alone | `bash flow/run.sh` and `signoff sim ... flow`, outside CI, tree of 471aa0b | routed tdc_ctrl | the CI run's slacks; 3:16 wall and 4.75 CPU minutes on 2 cores (NUM_CORES = 2) |
| logic bench alone | `python3 -m tdc.logic`, tree of 0bd390a | model, RTL | 0 failures, 0 unknown bits, 0.5 s; with the filter_zero_fill patch 8 failures |
| jitter estimate | `signoff sim ... jitter`, outside CI, tree of 5aeac2f | extracted core, schematic stage, estimate from .noise | 10.7, 11.7, 9.5 ps rms at full scale (datasheet) |
| 10-shot sweep before the solver options (`--thin 8`) | `signoff sim`, outside CI, commit 99a4557 with the VNEG converter change | schematic core | 10.9 (tt), 11.7 (ss_cold), 11.1 (ff_hot) CPU minutes |
| 10-shot sweep with KLU, bypass and the probe TMAX | the same, with the sweep decks of f1e49ac | schematic core | 4.15, 4.39, 4.19 CPU minutes |
| drift at both supply ends | `signoff sim ... drift --at vdd=V`, outside CI, tree of 27f22b7 | extracted core | table under Results |
| crossings | the command of `make crossings`, outside CI, tree of eea45d1 | extracted core | table below; 3.2 minutes, 13.7 CPU minutes |
| drift targets, short check | `make crossings SHORT_CORNERS=tt_rc_low DRIFT_CORNERS=ff_rc_high DRIFT_SUPPLIES=1.8 JOBS=2` on the tree of e1c45d9 and `make drift-mismatch SAMPLES=2 JOBS=2` on the tree of dbef1b5, outside CI | extracted core | ff with R and C high at 1.8 V drifts 5.66 % (LSB 282.9, 267.7 and 257.0 ps at -20, 27 and 85 C), missed. Samples 30001 and 30002 drift 2.95 % (missed) and 0.91 %, with LSB 276.1 and 269.4 ps at 27 C. The short benches at tt with R and C low repeat the crossings table below. 7.7 and 8.8 CPU minutes |
| bias core alone | `signoff run signoff/bias_core.toml`, tree of 27f22b7 | extracted | SIGNOFF PASS: DRC, LVS, pex, wake 169 to 324 ns, layout fault caught |
| first shot after READY | `signoff sim signoff/ulltick.toml first_shot`, outside CI, on the tree of 64e5ef4 and with the VBP wake boost | extracted core | code_difference 0 at tt, ss_cold and ff_hot both times (code 30 for the first shot and three shots later); 2.4 to 2.8 CPU minutes a corner |
| start-up fault | `signoff run signoff/ulltick.toml --only faults`, outside CI, commit e3f4f83 (first bias law), and the CI run of 27f22b7 | extracted core | caught: wake_up fails |

With the line and the sampler drawn and extracted, CI took 174.7 CPU minutes and 37.6 minutes in
a clean clone of 53a5f5b with nothing else of ours running, under the 200 CPU minutes of the
budget. The final tree (010a068, whose only change to a bench is the sampler bench's D ramp) took
205.4 CPU minutes in a run that shared the machine with one `make sim` for its first 18 minutes,
with every figure the same and every bench about 20 % dearer. So CI sits at the 200 CPU minute
limit, within the spread between runs on this machine, and is over it in one of the two runs. The sweep takes 33.1 to 33.8 CPU minutes a corner, not the 25 that the design review
asked for. Before the layouts landed, a 10-shot sweep took 29 % more CPU time at tt and 22 % more
at ss_cold extracted than on the schematics without wire loads (both trees' runs started
together), and one drift point about 3 % more. No simulator or extraction setting was tried in
this landing to win that back. The new benches cost little: the sampler's own row 1.2 CPU
minutes a corner, the line's own row and its fault under a minute each. The first CI run with
the drawn blocks (a0118e4) took 195.2 CPU minutes while `make crossings` and
`make drift-mismatch` ran beside it. On another machine, alone, the same circuits and
benches (tree of 83d3819) took 235.7 CPU minutes and 51.5 minutes, over the budget. Each bench
there took 1.3 to 1.9 times the CPU time of the run of 53a5f5b, and no other tree was run beside
it, so the two machines' figures are not a ratio of trees. The tree of 89f6c3a, whose circuits
and benches are those of 83d3819 but for the implant at the line's tap strip ends, took 212.1 CPU
minutes and 44.9 minutes alone in this landing's session, over the budget, with no other tree run
beside it. The final tree of that landing (d67422a), with the same benches, took 220.7 CPU minutes
and 50.0 minutes just after it on the same machine.

The rest of this section is the previous landing's comparison: CI's CPU time (user plus system)
against 1085fad, both on this machine in that landing's session. The
whole-CI and the sweep, model and first_shot figures come from the second pair of CI runs, which
started both trees together in fresh clones, so both saw the same load. The other rows are single
`signoff sim -j 1` runs of each bench and corner, both trees interleaved on the same machine
(the new drift and mismatch figures are from the check runs of the final tree, on a machine about
as busy).

| Bench | 1085fad tt | ss_cold | ff_hot | 5ca6ffe tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| sweep (CI runs) | 28.6 | 30.6 | 28.9 | 27.7 | 30.0 | 28.1 |
| first_shot (CI run) | 3.25 | 3.36 | 5.23 | in the sweep | | |
| model (CI runs) | 11.3 | 11.9 | 11.0 | 6.68 | 6.83 | 6.46 |
| drift, three supplies | 12.47 | 12.53 | 12.63 | 5.43 | 5.31 | 5.59 |
| mismatch, 20 samples | 9.95 | | | 5.64 | | |
| supply | 2.90 | | 3.00 | 0.64 | | 0.61 |
| wake | 0.36 | 0.38 | 0.31 | 0.34 | 0.45 | 0.42 |
| startup | 0.48 | 0.43 | 0.49 | 0.43 | 0.54 | 0.52 |
| loop (pm_line added) | 0.10 | 0.12 | 0.11 | 0.18 | 0.21 | 0.12 |
| whole CI (second pair) | 221.6 | | | 146.9 | | |
| whole CI (first pair, c4febc3) | 201.5 | | | 145.5 | | |

The final tree takes 66.3 % of 1085fad's CPU time in the second pair, inside the two-thirds
target by a small margin. The first pair, on c4febc3 before the last cuts to the model, drift,
mismatch and sweep ends, took 72 %, and whole runs on this machine differ by about
10 % from one session to the next, so the margin is within run-to-run spread. The cuts, largest
first:

- the drift deck starts the line 1.5 ns into each temperature's run and uses KLU;
- the model bench runs 9 transistor shots and shorter tree runs (design notes);
- the first-shot figure comes from the sweep's own first shots (one whole-macro run a corner less);
- the mismatch and supply benches use KLU, the supply bench a 10 ns step cap, and the mismatch
  bench a shorter run;
- the sweep stops half an LSB past each end and runs at an 80 ns shot period.

The sweep did not get cheaper. It takes about 70 shots at its 0.5 LSB step, each costing about 22
CPU seconds in the START edge, the line's reset and the clock edges, and line_bias and the four
first shots use up what the shorter period and ends saved. It is now 59 % of CI. No simulator
setting that was tried (step caps, tolerances, xtrtol) cut it further without moving a tap by
more than a picosecond. Scaled by the two machines of the fourth landing (302 against 178 CPU
minutes), the 146.9 CPU minutes of this loaded run would take about 125 minutes of wall time on
2 cores of the slower machine.

The crossing runs shared the machine with part of the whole CI run, whose CPU minutes count its own processes only.

The solver options leave the codes of the 10-shot runs unchanged at tt and ss_cold. At ff_hot two
shots changed code, because the probe's LSB moved by about 0.02 ps and shifted every interval by up to
0.5 ps, and both shots lay within that of a transition. The intervals of the earlier run, rerun
with the new options, gave the same ten codes. The probe alone took 186 s at tt with the old
settings and 53 s with the new.

The crossings run each block's shortest benches, and the drift, at the corners that the
specification's ranges allow beyond the three of the lock (`make crossings`, outside CI, tree of
b01394c, all three drawn blocks extracted, schematic line_bias). The wake figure is the line
current's, and the active current at tt with low R and C misses the 200 uA of the active row,
which binds at typical only. It stands in `signoff/pending`.

| Crossing | wake (ns) | pm_pos, pm_neg, pm_line (deg) | start error (%) | pd current (uA) | active current (uA) |
|---|---|---|---|---|---|
| ss, -20 C, 1.71 V, res and cap low | 336.0 | 72.7, 87.8, 70.4 | 3e-6 | 0.022 | 174.0 |
| ff, 85 C, 1.71 V, res and cap low | 210.8 | 69.6, 74.0, 67.2 | 4e-6 | 0.375 | 254.1 |
| tt, res and cap high | 310.9 | 76.7, 87.0, 76.0 | 7e-6 | 0.025 | 179.2 |
| tt, res and cap low | 242.8 | 69.5, 77.6, 72.2 | 6e-6 | 0.025 | 216.2 |

The drift at the four crossings and three supplies with the drawn line and sampler, against the
schematic line of 60383e8 and attempt 4 (attempt 4 from the review of the fourth landing and the
crossing run of f9f64cd), in %:

| MOS corner | R and C | Drawn, 1.71, 1.8, 1.89 V | LSB at 27 C, 1.8 V (ps) | Schematic line (60383e8) | Attempt 4 |
|---|---|---|---|---|---|
| ss | low | 0.90, 0.75, 1.07 | 315.5 | 0.55, 0.55, 0.98 | 2.29, 2.77, 3.04 |
| ff | high | 2.29, 1.63, 1.28 | 233.5 | 2.16, 1.61, 1.32 | 5.16, 5.66, 6.21 |
| tt | high | 1.24, 0.72, 0.71 | 271.2 | 1.22, 0.72, 0.77 | 2.54, 2.63, 2.85 |
| tt | low | 0.22, 1.04, 1.50 | 269.3 | 0.39, 1.09, 1.49 | 2.08, 2.41, 2.45 |

Eleven of the twelve points meet 2 %. The ff point at 1.71 V misses by 0.29 % and stands in
`signoff/pending`. The 27 C LSB at tt moves by 0.7 % between the resistor corners (271.2 and
269.3 ps against 270.3 ps in the CI run).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE: bias_core, ota5t, line_bias, delay_stage, delay_line, sampler and the top level ulltick |
| `rtl/` | tdc_ctrl and the d_cosim wrapper |
| `model/` | real-number model of the macro |
| `benches/` | ngspice decks of the signoff benches, the `bias_tc` and `jitter` block benches, and the SystemVerilog benches of the model and the logic |
| `flow/` | OpenROAD flow script, configuration and constraints of tdc_ctrl |
| `tdc/` | measurement code: sweep, model, sampler decision and logic commands, figures from bench logs and flow reports, code transfer |
| `tools/` | gm/ID, stage delay, required current, line current prediction, sizing and datasheet plot scripts, and the crossing and drift mismatch configurations |
| `tests/` | pytest tests of the measurement code, the RTL testbench, test cases and planted faults |
| `doc/` | datasheet, design review, design notes, generated tables and plots |
| `layout/` | gdstk scripts of the bias core, the delay line and the sampler, their shared device drawing, the KLayout implant enclosure check and the KLayout picture script |
| `signoff/` | the macro's configuration with the locked limits, one configuration for each drawn block, and the pending list |
