# Nitvox

Nitvox is an analog front end for a 1 pF MEMS capacitive microphone on IHP SG13G2, made for an industrial noise dosimeter. It reads the microphone by constant charge: a stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node (MIC) at half the reference, and a two-stage Miller OTA follows it at unity gain. A fully differential converter (S2D), a x12 resistive gain stage and one Sallen-Key low-pass a side give about 20.5 dB from the acoustic source to a differential output. There are no coupling capacitors, so at start-up a SAR in sg13g2_stdcell logic at 1.2 V strobes a StrongARM comparator on the output and sets a 6-bit current DAC in the gain stage's summing nodes until the output offset is trimmed.

The input block and the four blocks of the signal path are drawn (klayout.db scripts in `layout/`), and every chain and whole-circuit bench simulates their extracted netlists. The DAC, the comparator, the level shifters and the SAR are still schematics, with estimated wiring.

```
                 VREF 2.4 V (host, 1 kOhm)           IBIAS 2 uA
                    |                                    |
              +-----+------+                       nitvox_bias: mirrors,
  source --||-+ PMOS stack |                       VCM = VREF/2, buffered
    C_MCM 1 pF|    MIC     |
              +--[follower]-- VF --> nitvox_s2d --> nitvox_gain --+--> nitvox_lpf --> OUTP
               nitvox_icb            (VF - VCM)      x12.02  ^    +--> nitvox_lpf --> OUTN
                                                             |                  |
                                          nitvox_dac (63 + half units)          |
                                                             ^                  v
                                             nitvox_lsup x7  |   nitvox_comp <-- nitvox_lsup (strobe)
                                                             |        |
                                  TRIM[5:0], DONE <---- nitvox_sar <-- nitvox_lsdn (decision)
                                                          ^    ^
                                                         CLK  RST_N        (VDDL, 1.2 V)
```

## Build and run

```
make test      # builds the SAR netlist, the testbench clock and the five GDS, then runs the rule check and the tests
make signoff   # signoff run signoff/nitvox.toml: every bench at the three corners, judged against the specification
```

`make main` runs the whole circuit once at typical: it calibrates from its quiet operating point and then amplifies a 1 kHz tone. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

The sign-off command `signoff` is installed on the design machines. The project needs it but does not contain it. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`, which CI prints). The limits are in `signoff/nitvox.limits.toml` and the drawn blocks' `signoff/nitvox_<block>.limits.toml`, exact copies of the locked specification.

Tools used from the machine: Yosys (with read_slang), Icarus Verilog, ngspice 45, the OpenROAD flow scripts, KLayout and its Python module, the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy and pytest (installed by `.ci/run`). The sign-off runs Magic and Netgen itself for extraction and LVS. The datasheet's plots (`make plots`, `make model-plots`) also need matplotlib, which CI does not use or install.

## Results

The figures are from the CI run of `.ci/run` in a fresh clone of commit a547f73 ("Power-up record, curve and figures from the sixteen-tau run ...") on 2026-12-26, which ran `signoff run` on all six configurations with 8 cores in 2349 s and ended with SIGNOFF PASS for each. They are simulations of the whole channel with the input block and the four signal-path blocks extracted from their layouts (capacitance only), the DAC, the comparator and the shifters as schematics with estimated wiring, and the SAR as synthesised standard cells. Every figure is the same to the printed digits as in the CI runs of commits b56d320 (2267 s) and 670bc07, which had the same decks, and the CI run of commit 9789139 with those decks also finished every whole-circuit run.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 20.56 | 20.56 | 20.54 | ac |
| Low -3 dB corner (Hz) | at most 60 | 2 | 0.116 | 43.1 | ac |
| Upper -3 dB corner (kHz, stretch) | 8 to 16 | 11.54 | 9.60 | 14.12 | ac |
| r_DS at MIC (GOhm) | at least 2.2 | 70.9 | 1.23e+03 | 3.28 | ac |
| Cp2 (fF) | at most 100 | 26.2 | 25.6 | 27.5 | ac |
| k = C_MCM/(C_MCM+C_TOT) | at least 0.83 | 0.888 | 0.888 | 0.887 | ac |
| f_L formula against simulation (%) | at most 10 | 0.33 | 0.57 | 0.32 | ac |
| Input noise at 1 kHz, worst code (uV/rtHz) | at most 0.8 | 0.208 | 0.191 | 0.401 | noise |
| THD, 50 mV peak at 1 kHz (%) | at most 0.1 | 0.00090 | 0.000086 | 0.0034 | thd |
| Supply rejection at 1 kHz, worst code and sample (dB) | at least 45 | 79.7 | 79.5 | 74.0 | psrr |
| Supply rejection at 100 kHz, worst code (dB, stretch) | at least 30 | 62.8 | 63.0 | 62.8 | psrr |
| Trim span above / below mid code (V) | at least 0.4 | 0.490 / 0.505 | 0.536 / 0.553 | 0.444 / 0.459 | span |
| Offset before trim, largest sample (mV, reported) | none | 111 | 113 | 107 | trim |
| Offset after trim, worst sample (mV) | at most 25 | 8.2 | 8.3 | 6.1 | trim |
| Search time (us) | at most 1000 | 605 | 605 | 605 | trim |
| Whole circuit: calibrate, then gain at 1 kHz (dB) | 18.5 to 21.5 | 20.55 | 20.56 | 20.53 | main |
| Phase margin: follower, VCM buffer, S2D, gain stage, filter buffers (deg, worst loop of each, voltage and current injection) | at least 45 | 73, 68, 63, 69, 86 | 75, 72, 65, 71, 90 | 71, 63, 59, 65, 82 | stab |
| Current from the 3.3 V rail (mA) | at most 1.5 | 0.651 |  |  | idd |
| Model gain at 1 kHz against the chain on transistors (dB, model) | at most 0.3 | 0.0004 | 0.0005 | 0.0004 | model |

Rows with mismatch show the worst of their 8 fixed-seed samples; rows over codes show the worst of codes 0, 32 and 63. signoff reports the models configuration's rows as met on the schematic because the DAC, the comparator and the shifters are not drawn yet. The datasheet (`doc/datasheet.md`) has every row with its margin at each corner, the model against the transistors, the curves and the host's start-up sequence.

Records that take too long for CI are make targets that write their results to `doc/`:

| Target | Record | Result |
|---|---|---|
| `make sound` | the search with a 5 mV peak 1 kHz tone at the source, four cases at typical on transistors, drawn blocks extracted (`doc/sound.rst`, commit 443687a) | 2.6, 13.2, 13.1 and 2.4 mV after trim, within the 25 mV limit |
| `make startup` | power-up from zero supplies on transistors at fast_hot, drawn blocks extracted, beside the model (`doc/startup.rst`, commit 193bbcd) | output within a tenth of an LSB 30.11 ms after supply-valid; model 29.75 ms |
| `make calibration` | the search over 200 mismatch seeds a corner in the model (`doc/calibration.rst`) | worst 10.4, 11.9 and 10.3 mV after trim; made before the signal path was drawn |
| `make dynamic-range` | the model's signal to noise and distortion from 1 uV to 0.2 V peak (`doc/dynamic_range.rst`) | 75.9, 78.9 and 67.7 dB; made before the signal path was drawn |
| `make crossings` | each block's shortest bench at the corner crossings (table in `doc/design_notes.rst`) | every row met; made with the signal path as schematics |
| `make plots`, `make model-plots` | the datasheet's curves: response, noise, search and power-up on transistors, dynamic range and calibration from the model | transistor curves at commit c73e5d2 with the drawn blocks extracted; the model's made before the signal path was drawn |
| `make nodesets` | the fixtures' operating-point guesses (`bench/nodeset_*.inc`) | rerun after a change to a block, a layout or a fixture |

Open items (`signoff/pending`): the differential wires of the S2D, the gain stage and the VCM buffer are not all drawn to one length; signoff does not accept the kit's plain n-well diode, so the wells on signal nodes stand in the fixtures as junction capacitance; and a precharge mode, which is beyond the specification, is not built. The whole-circuit runs have in the past stopped now and then with "timestep too small" 10 to 12 ns into a strobe, for a cause not found (`doc/design_notes.rst`); none did in the runs named here, but a set-up tried and taken back since stopped one (`doc/design_notes.rst`, CI time).

## Use

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | SAR logic |
| VSS | ground | 0 V | substrate and return |
| VREF | input | 2.40 V | clean reference through 1 kOhm |
| IBIAS | input | 2 uA into the pin | bias reference from the host |
| MIC | input | VREF/2 | microphone node |
| OUTP, OUTN | output | VCM +/- 0.5 V | differential output, 2 pF a side |
| CLK | input | VDDL | calibration clock, 50 kHz |
| RST_N | input | VDDL | low holds the trim at code 32; rising starts the search |
| DONE | output | VDDL | high once the search has ended |
| TRIM[5:0] | output | VDDL | trim code |

At power-up the host holds RST_N low from supply-valid until MIC has settled on its divider: 29.8 ms at fast_hot, 0.62 s at typical and 10.6 s at slow_cold, about 8 tau with tau = r_DS (C_MCM + C_TOT) (model, from the supply ramp's 0.33 V on MIC to a tenth of an LSB; the datasheet's start-up section asks the host to allow 5% more). On transistors at fast_hot, with the drawn blocks extracted, the output came within a tenth of an LSB 30.1 ms after supply-valid (`make startup`, commit 193bbcd). The host then raises RST_N.

The SAR synchronises RST_N, tries code 32 at once, then steps by 16, 8, 4, 2 and 1 with holds of 6, 5, 4, 4 and 3 clock periods before each strobe, so DONE rises 31 clock edges after RST_N (605 us in the trim bench). When DONE rises, a half-size DAC unit moves across to centre the residual, and the strobe stays low from then on. The clock must run with clean, driven edges from before RST_N rises until the host has seen DONE high. After that it may stop at either level but must stay driven (a floating CLK pin leaves the clock buffer's input near its threshold), and it must run again before RST_N is next raised, because RST_N low clears DONE and the code. DONE is not synchronous to the host's clock, so the host synchronises it.

The search cannot tell sound from offset. While RST_N is high and DONE low, the sound at the source must stay below about 0.2 mV peak. After DONE the host should average the output and repeat the search (clock running, RST_N low, then high) if the offset exceeds 25 mV.

## Layout

![nitvox_icb](doc/nitvox_icb_layout.png)

![The drawn S2D, gain stage, filter and bias block](doc/signal_path_layout.png)

Each drawn block has its own script in `layout/` (sharing the kit set-up and wiring in `layout/drawing.py`) and its own configuration of kind analog, `signoff/nitvox_<block>.toml`: the kit's DRC deck, LVS against `spice/`, extraction of capacitance, and a bench that places the extracted block in the whole chain with the host fixture's real source and load. `scripts/rules.py` checks LU.b and the wide-metal spacing rules on each GDS as well.

- nitvox_icb: the eight divider devices in one row, each in its own n-well tied to its source, the halves interleaved about MIC (U L L U L U U L). MIC is one short Metal2 wire from the tap to the follower's gates. The input pair is interdigitated in one n-well with a tie ring.
- nitvox_s2d: the eight 50 kOhm units in one array with dummies, the input pair as a common-centroid quad in one n-well on its tail, the Miller and feedforward capacitors mirrored about the middle.
- nitvox_gain: Rin of both sides at the centre of one 30-slot array, each side's twelve Rf units placed so that its centroid falls on its own Rin, dummies at both ends. SUMP and SUMN leave the array as a pair toward the DAC.
- nitvox_lpf: C1's four units at the corners of a 3 x 2 array around C2's two, the eight 250 kOhm units beside it, the buffer pair A B B A in one n-well.
- nitvox_bias: the VREF/2 divider interleaved about its tap, the mirror sinks in one row with dummies, the VCM buffer's pair A B B A, and the 8 pF Miller capacitor as two 4 pF units.

| Block | Area (um2) | DRC errors, LVS | Extracted figures at typical, slow_cold and fast_hot (CI run above) |
|---|---|---|---|
| nitvox_icb | 10,268 | 0, match | Cp2 of the block alone 26.2, 25.6 and 27.5 fF (at most 100) |
| nitvox_s2d | 29,035 | 0, match | phase margin DM / CM 62.7 / 69.4, 65.4 / 71.8 and 59.4 / 66.1 deg (at least 45); stage gain 0.9996, 0.9997 and 0.9995 |
| nitvox_gain | 26,112 | 0, match | phase margin DM / CM 83.0 / 68.8, 82.9 / 71.4 and 83.6 / 65.2 deg; stage gain 12.017, 12.017 and 12.016 |
| nitvox_lpf (one a side) | 44,510 | 0, match | phase margin 86.0, 89.6 and 81.9 deg; f_0 11.63, 9.67 and 14.20 kHz with Q 0.703 |
| nitvox_bias | 25,370 | 0, match | VCM buffer phase margin 67.7, 71.7 and 63.2 deg; VCM against VREF/2 -0.31, -0.26 and -0.48 mV |

Each loop break is a pair of pins joined in `nitvox_chain` (SP and GP, CMS and CMG, OUT and FB, VCM and VCMFB), so the stab bench can place a probe between them (`bench/chain_probed.inc`). The extraction leaves n-wells out, so the fixtures carry each well on a signal node as a capacitor worked out from the drawn well and the kit's junction data (12 fF on MIC, 74 to 232 fF on the pairs' common sources).

## SAR logic

`make sar_bench` runs the SAR's self-checking testbench and its reset test in Icarus, on the RTL and on the synthesised netlist, around a model of the chain. It searches 1,292 offsets over the whole span, including points a tenth of an LSB either side of every code transition, with RST_N released at three phases of the clock, and checks the final code, the residual after the half-LSB move, DONE on the 31st rising edge, six one-period strobes and none after DONE, and RST_N dropped in mid-search. `make sar_flow` takes the SAR through the kit's OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. RST_N is asynchronous by design and enters a two-flop synchroniser.

| Figure (CI run above; logic simulation of the RTL and the synthesised netlist, and the flow's routed netlist) | Limit | Value |
|---|---|---|
| Failed checks, SAR testbench (RTL and gates) | 0 | 0 |
| Unknown outputs after reset (RTL and gates) | 0 | 0 |
| Setup / hold slack, slow corner (ns) | at least 0 | 9.16 / 0.367 |
| Setup / hold slack, fast corner (ns) | at least 0 | 9.61 / 0.095 |
| Routing violations | 0 | 0 |

## Model

`model/nitvox_model.py` computes the channel from each block's parameters: k, the stage gains, f_L = 1/(2 pi r_DS (C_MCM + C_TOT)), the filter's f_c and Q, each block's noise referred through the gains ahead of it, the static transfers and the divider's sinh for distortion, the offsets, the SAR's trials with the filter settling between them, and MIC's climb and settling after power-up, which give the host's wait before RST_N. The command bench `model` fits the parameters at each corner from the block benches in `bench/model/` and prints the model against the chain on transistors. In the CI run above the gains agree within 0.0006 dB, f_L within 0.6%, noise within 5% and THD at fast_hot within 3%, and the host waits from supply-valid are 29.8 ms, 0.62 s and 10.6 s at fast_hot, typical and slow_cold. Two longer records, `make dynamic-range` and `make calibration`, use the same model.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; each patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| gain_rin_slip | the gain array's two input units drawn at half their width, so Rf/Rin is about 6 (layout script) | gain_1k on the extracted gain stage |
| dac_unit_slip | the DAC's unit sinks lengthened to 80 um against the 40 um reference array | span_up |
| sar_hold_short | one hold of the SAR one period short | sar_bench |
| icb_cut_mic | the MIC wire to the follower's gates cut in the layout script | LVS of nitvox_icb |
| gain_rf_unit_missing | the first Rf unit of the P side left out of the gain array | LVS of nitvox_gain |

## Run time

The CI run named under Results took 39.2 minutes (2349 s) on 8 cores, over the 30 that CI aims at, and the one before it of the same decks (commit b56d320) 37.8 minutes (2267 s). The five drawn blocks' configurations ran side by side in about 3.5 minutes, and the models configuration's spec check took 2126 s. Each run's time from its deck's start to the end of its log:

| Bench | Runs | Each (min) | Together (core-minutes) |
|---|---|---|---|
| trim | 24 | 6.6 to 8.4 | 190 |
| main | 3 | 8.1 to 8.5 | 25 |
| psrr | 27 | 0.4 to 1.5 | 23 |
| model | 3 | 4.2 to 5.5 | 15 |
| stab | 3 | 3.1 to 4.2 | 11 |
| thd, idd, noise, span, ac | 13 | 0.2 to 1.7 | 8 |
| sar_flow, sar_bench | 2 | 1.0 and a second | 1 |
| all benches of signoff/nitvox.toml | | | 273 |

The 27 whole-circuit transients (24 trim runs and three main runs) keep it that long: on 8 cores they take four rounds of 6.5 to 8.5 minutes, and 273 core-minutes are 34 minutes of 8 cores at best. Against the 2789 s of the CI run of commit 670bc07, the stab bench no longer falls to gmin stepping at slow_cold, the four trim_sound runs moved to `make sound`, and the drawn blocks' configurations run side by side. Two changes that would have cut a whole-circuit run by a fifth or more, guesses for the whole circuit's operating point and a looser truncation tolerance, each stopped one run with "timestep too small" near a clock edge and were taken back. Fewer clock edges where only the clock tree switches would change the SAR's timing, an architecture change, and have not been tried (`doc/design_notes.rst`, CI time). The history of earlier CI runs and solver set-ups is in the design notes too.

## Release sign-off

The release run (`signoff run --release`) was not repeated for the drawn signal path. The last one, `signoff run signoff/nitvox.toml --release -j 8` on commit "Whole-circuit fixture keeps ngspice's own operating-point start; guesses for the chain fixture only" (input block extracted, every other block schematic), ended with SIGNOFF PASS, as did `signoff run signoff/nitvox_icb.toml --release`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and nitvox_chain and nitvox_top that only wire them |
| rtl/ | the SAR in SystemVerilog |
| bench/ | plain ngspice testbenches and their fixtures. sar/ holds the SAR's testbench and reset test, model/ the model's block benches, and crossings/, calibration/, plots/, nodeset/, sound/ and startup/ the configurations and benches that run outside CI. The nodeset_*.inc guesses are written by `make nodesets`. |
| scripts/ | SAR netlist writer, SAR bench and flow runners, testbench clock writer, tone fit, rule check of the GDS, block offset reader, the fixtures' operating-point guesses, the records of the make targets, the datasheet table and plots |
| layout/ | the layout scripts of the five drawn blocks and the kit set-up and wiring they share |
| flow/ | the SAR's OpenROAD flow settings and constraints |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list |
| model/ | the model of the channel, its command bench, and the dynamic range and calibration records' scripts |
| doc/ | datasheet, design review, design notes, the records and the plots |
| tests/ | tests of the scripts and the model; cases/ holds the loop-gain test deck, faults/ the planted faults |
