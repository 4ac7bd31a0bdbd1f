# Nitvox

Nitvox is an analog front end for a 1 pF MEMS capacitive microphone on IHP SG13G2, made for an industrial noise dosimeter. It reads the microphone by constant charge: a stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node at half the reference, and a two-stage Miller OTA follows it at unity gain. A fully differential converter, a resistive gain stage and one Sallen-Key low-pass a side give about 20 dB from the acoustic source to a differential output. There are no coupling capacitors, so at start-up a SAR in sg13g2_stdcell logic strobes a StrongARM comparator on the output and sets a 6-bit current DAC in the gain stage's summing nodes until the output offset is trimmed. The input conversion block (nitvox_icb) is drawn by a klayout.db script, and every chain and whole-circuit bench simulates its extracted netlist.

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

## Results

Simulations of the whole channel with the input conversion block extracted from its layout (capacitance only) and every other block as its schematic, the SAR as synthesised standard cells. The figures are from the CI run of `.ci/run` in a fresh clone of commit "Whole-circuit fixture keeps ngspice's own operating-point start; guesses for the chain fixture only" on 2026-12-25 (1457 s), which ran `signoff run signoff/nitvox.toml` with 8 cores and ended with SIGNOFF PASS for both configurations; the commits after it changed documents only, apart from a change to the whole-circuit fixture that was tried and taken back (doc/design_notes.rst, operating points). Against the CI runs before the chain fixture's operating-point guesses, every figure is the same to the digits shown but three, which moved within the operating point's tolerance: the span at slow_cold (0.535 to 0.536 V above the mid code, 0.5533 to 0.5530 V below) and THD at typical (0.000902 to 0.000903%). The fifth CI run of the same benches (Run times) gave the same worst and best figure of every row to the digits shown. Rows with mismatch show the worst of their 8 fixed-seed samples; rows over codes show the worst of codes 0, 32 and 63.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 20.56 | 20.56 | 20.54 | ac |
| Low -3 dB corner (Hz) | at most 60 | 2 | 0.116 | 43.1 | ac |
| Upper -3 dB corner (kHz, stretch) | 8 to 16 | 11.62 | 9.66 | 14.22 | ac |
| r_DS at MIC (GOhm) | at least 2.2 | 70.9 | 1.23e+03 | 3.28 | ac |
| Cp2 (fF) | at most 100 | 26.2 | 25.6 | 27.5 | ac |
| k = C_MCM/(C_MCM+C_TOT) | at least 0.83 | 0.888 | 0.888 | 0.887 | ac |
| f_L formula against simulation (%) | at most 10 | 0.34 | 0.58 | 0.32 | ac |
| Input noise at 1 kHz, worst code (uV/rtHz) | at most 0.8 | 0.208 | 0.191 | 0.401 | noise |
| THD, 50 mV peak at 1 kHz (%) | at most 0.1 | 0.00090 | 0.000088 | 0.0034 | thd |
| Supply rejection at 1 kHz, worst code and sample (dB) | at least 45 | 79.7 | 79.7 | 74.0 | psrr |
| Supply rejection at 100 kHz, worst code (dB, stretch) | at least 30 | 62.7 | 62.3 | 63.2 | psrr |
| Trim span above / below mid code (V) | at least 0.4 | 0.490 / 0.505 | 0.536 / 0.553 | 0.444 / 0.459 | span |
| Offset before trim, largest sample (mV, reported) | none | 134 | 137 | 129 | trim |
| Offset after trim, worst sample (mV) | at most 25 | 6.5 | 10.2 | 8.9 | trim |
| Search time (us) | at most 1000 | 605 | 605 | 605 | trim |
| Whole circuit: calibrate, then gain at 1 kHz (dB) | 18.5 to 21.5 | 20.55 | 20.56 | 20.53 | main |
| Phase margin: follower, VCM buffer, S2D, gain stage, filter buffers (deg, worst loop of each, voltage and current injection) | at least 45 | 73, 66, 61, 70, 85 | 75, 70, 64, 73, 89 | 70, 62, 58, 66, 81 | stab |
| Current from the 3.3 V rail (mA) | at most 1.5 | 0.654 |  |  | idd |
| Offset after a search with a 5 mV peak 1 kHz tone: phases 0 and 180 from the start, then the last strobe on the peak and on the trough (mV, project's own row) | at most 25 | 2.5, 13.2, 13.1, 2.4 | | | trim_sound |
| Model gain at 1 kHz against the chain on transistors (dB, model) | at most 0.3 | 0.0005 | 0.0006 | 0.0005 | model |

In the main bench the whole circuit calibrates from its quiet operating point (code 31 with 2.5 mV left at typical, 3.4 mV at slow_cold and 0.8 mV at fast_hot) and then amplifies a 20 mV peak 1 kHz tone. The supply current is a row at typical only, as the specification states it. The datasheet (doc/datasheet.md) has every row with its margin at each corner, the model's agreement with the transistors, the curves and the host's start-up sequence.

All 24 trim runs, the three main runs and the four trim_sound cases finish. The trim_sound case with the last strobe on the tone's peak had stopped with "timestep too small" 11 to 12 ns into a strobe in three sign-off runs in a row, always naming VREF; the trim_sound deck now keeps ngspice's default pivot floor, with which it finishes (doc/design_notes.rst). The S2D's differential loop had only 14 to 16 degrees of phase margin, which the stab bench's voltage injection had read as 69; the bench now injects voltage and current, and the S2D has a feedforward capacitor across each feedback resistor (doc/design_notes.rst, doc/design_review.rst M1).

Each block's shortest bench also ran once outside CI at the corner crossings (slow and hot, fast and hot at 3.0 V, MOS against passives, and skewed MOS for the shifters and the comparator), and every row was met there (`make crossings`, table in doc/design_notes.rst).

## Input block layout

![nitvox_icb](doc/nitvox_icb_layout.png)

nitvox_icb is drawn by `layout/nitvox_icb.py` from the kit's PCells and checked in its own configuration, `signoff/nitvox_icb.toml` (kind analog): the kit's KLayout DRC deck, LVS against `spice/nitvox_icb.spice`, extraction of capacitance, and the icb bench, which loads the block with its bias and the S2D input. The eight divider devices sit in one row, each in its own n-well tied to its source, with the upper and lower halves interleaved about MIC (U L L U L U U L, the tap devices in the middle). MIC is one short Metal2 wire from the tap to the follower's gates. The input pair is interdigitated (dummy, A, B, B, A, dummy, four 15 um fingers a side) in one n-well on its common source with a tie ring, and the mirror load is matched the same way. The Miller capacitor and its nulling resistor sit at the far side from MIC. `scripts/rules.py` checks LU.b and the wide-metal spacing rules on the GDS as well.

| Figure (CI run as above) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Cp2 of the block alone, extracted (fF, at most 100) | 26.2 | 25.6 | 27.5 |
| Area (um2, reported) | 10,268 (130.8 um x 78.5 um) | | |
| DRC errors, LVS | 0, match | | |

Of the 31 fF of MIC wiring, 23 fF couples to the pair's common source, which follows MIC, so Cp2 is lower than the schematic's 42 fF. The kit's extraction rules leave n-wells out, so the benches carry the two wells that load MIC and the common source as capacitors worked out from the drawn wells (12 fF and 74 fF), which the pending list records.

## SAR logic

`make sar_bench` runs the SAR's self-checking testbench and its reset test in Icarus, on the RTL and on the netlist that the build synthesises, around a model of the chain (offset, LSB per code, 24 us settling, comparator threshold). It searches 1,292 offsets over the whole span, including points a tenth of an LSB either side of every code transition, with RST_N released at three phases of the clock, and checks the final code, the residual after the half-LSB move, DONE on the 31st rising edge after RST_N, six one-period strobes and none after DONE, and RST_N dropped in mid-search and raised again. The reset test samples TRIM, DONE and STROBE for unknown values from reset to the first strobe. `make sar_flow` takes the SAR through the kit's OpenROAD flow at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and reads the slack of each corner with that corner alone loaded. RST_N is asynchronous by design and enters the two-flop synchroniser, so its release is bounded to 10 ns instead of being timed against the clock, and the synchronised reset is timed for recovery and removal.

| Figure (CI run as above; logic simulation of the RTL and the synthesised netlist, and the flow's routed netlist) | Limit | Value |
|---|---|---|
| Failed checks, SAR testbench (RTL and gates) | 0 | 0 |
| Unknown outputs after reset (RTL and gates) | 0 | 0 |
| Setup / hold slack, slow corner (ns) | at least 0 | 9.16 / 0.367 |
| Setup / hold slack, fast corner (ns) | at least 0 | 9.61 / 0.095 |
| Routing violations | 0 | 0 |

The setup figures are those of the bound on RST_N; every clocked path has about 10 us of slack at 50 kHz. The host's 5 ns clock and reset edges are slower than the cells' 2.5 ns input limit, so the flow extrapolates the input buffers' delays at the slow corner (doc/design_notes.rst).

## Model

`model/nitvox_model.py` computes the channel from each block's parameters: k, the stage gains, f_L = 1/(2 pi r_DS (C_MCM + C_TOT)), the filter's f_c and Q, the noise of each block referred through the gains ahead of it and the divider's (n/2) 4kT/r_DS, the blocks' static transfers and the divider's sinh for distortion, the offsets of each block, the SAR's own trials with the filter settling between them, the DAC step and the half-LSB move, and MIC's settling, which gives the host's wait before RST_N. The command bench `model` (`model/model_bench.py`) fits these parameters at each corner from block benches in `bench/model/` through the corner's models and cells, simulates the chain at 1 kHz, and prints the model's gain against the transistors for the model_gain row, with f_L, f_H, noise, THD and the comparator's noise estimate beside it. In the CI run named under Results the gains agree within 0.0006 dB, f_L within 0.6%, noise within 5% and THD at fast_hot within 3%; the datasheet has the table.

Two records are too long for CI and are make targets that write their results into doc/: `make dynamic-range` (signal to noise and distortion from 1 uV to 0.2 V peak, doc/dynamic_range.rst) and `make calibration` (the start-up search over 200 mismatch seeds at each corner, with each block's offset spread from its own mismatch bench, `make block-offsets`, doc/calibration.rst).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each patch's first lines say that it is a deliberate test bug. The figures that catch them are from the fault runs of the CI run named under Results (input block extracted, other blocks schematic).

| Fault | Slip | Caught by |
|---|---|---|
| gain_rin_slip | the gain stage's input resistors drawn at two unit lengths, so Rf/Rin is about 6; the model's gain falls with it (14.56 dB at typical, model, `signoff sim` of the model bench on a patched copy) | gain_1k (14.54 to 14.56 dB) |
| dac_unit_slip | the DAC's unit sinks lengthened to 80 um against the 40 um reference array, so each unit carries half its current | span_up (0.22 to 0.27 V) |
| sar_hold_short | one hold of the SAR one period short | sar_bench |
| icb_cut_mic | the MIC wire to the follower's gates cut in the layout script | LVS of nitvox_icb |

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

At power-up the host holds RST_N low until MIC has settled on its divider, 7.1 tau with tau = r_DS (C_MCM + C_TOT): 27 ms at fast_hot, 0.57 s at typical and 9.7 s at slow_cold (model, from the divider's knee to a tenth of an LSB). It then raises RST_N. The SAR synchronises RST_N, tries code 32 at once, then steps by 16, 8, 4, 2 and 1 with holds of 6, 5, 4, 4 and 3 clock periods before each strobe, so DONE rises 31 clock edges after RST_N (605 us in the trim bench). When DONE rises, a half-size DAC unit moves across to centre the residual, and the strobe stays low from then on. The clock must run with clean, driven edges from before RST_N rises until the host has seen DONE high, which takes 31 rising edges after RST_N, or 32 when RST_N rises close to an edge. After that the clock may stop at either level, but it must stay driven (a floating CLK pin leaves the clock buffer's input near its threshold), and it must run again before RST_N is next raised, because RST_N low clears DONE and the code. DONE is not synchronous to the host's clock, so the host synchronises it.

The search cannot tell sound from offset. While RST_N is high and DONE low, the sound at the source must stay below about 0.2 mV peak. After DONE the host should average the output and repeat the search (clock running, RST_N low, then high) if the offset exceeds 25 mV.

## Build and run

Everything is built from source by make. The main job runs the whole circuit at typical through its calibration and then amplifies a 1 kHz tone, printing the offset after trim, the search time, the final code and the gain:

```
make main
```

The tests (the SAR build, the testbench inputs and the measurement scripts' own tests):

```
make test
```

`make layout` writes the GDS of nitvox_icb to build/layout/ and `make rules` runs the project's own rule check on it; both are part of `make test`. `make crossings` runs the block benches at the corner crossings, outside CI (about 15 minutes on two cores).

The sign-off is `signoff`, a command installed on the design machines that this project needs but does not contain. `make signoff` runs `signoff run signoff/nitvox.toml`, which simulates every bench at the typical, slow_cold and fast_hot corners with fixed-seed mismatch where the rows ask for it, and holds each figure to the specification's limits in `signoff/nitvox.limits.toml` (an exact copy of the locked limits). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

Tools used from the machine: Yosys (with read_slang), ngspice 45, KLayout and its Python module klayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, klayout and pytest (installed by `.ci/run`). The sign-off runs Magic and Netgen itself for extraction and LVS. The datasheet's plots (`make plots`, `make model-plots`) also need matplotlib, which CI does not use or install (`python3 -m pip install matplotlib`).

Records and plots outside CI:

| Target | What it runs | Time |
|---|---|---|
| `make model-fit` | the model bench at the three corners, into build/model | about 2 minutes on three cores |
| `make dynamic-range` | the model's SINAD against amplitude, doc/dynamic_range.rst | seconds after the fit |
| `make block-offsets` | each block's offset over 40 mismatch samples at typical | about 11 minutes on two cores |
| `make calibration` | the search over 200 seeds a corner, doc/calibration.rst | seconds after the two above |
| `make plots` | response, noise and trim curves on transistors, doc/*.png | about 7 minutes on two cores |
| `make model-plots` | the dynamic range and calibration plots | after the records |
| `make crossings` | the block benches at the corner crossings | about 15 minutes on two cores |
| `make nodesets` | the chain fixture's operating points at the three corners, bench/nodeset_chain.inc | under a minute on three cores |

## Release sign-off

`signoff run signoff/nitvox.toml --release -j 8` was run on commit "Whole-circuit fixture keeps ngspice's own operating-point start; guesses for the chain fixture only" on 2026-12-25 in a fresh clone (8 cores, 24.1 minutes; commits since then changed documents only, apart from a change to the whole-circuit fixture that was tried and taken back) and ended with **SIGNOFF PASS**: lock, all 30 rows (1434 s, every figure the same as in the CI run under Results) and the three faults passed, and the checks that need a Liberty or goals were not applicable. The release run before the chain fixture's starting guesses (commit "Model bench prints each block's harmonic coefficients; datasheet and README text") had also passed. `signoff run signoff/nitvox_icb.toml --release` also ended with SIGNOFF PASS (DRC, LVS, extraction, its row and the layout fault). The project's own list, signoff/pending, still holds two items that signoff does not judge: the precharge mode, which is beyond the specification and not built, and the n-well diodes that signoff does not accept from the kit (a 'tool:' row, with the wells carried as capacitors in the fixtures).

## Run times

Five CI runs (`.ci/run` in a fresh clone, 8 cores, one ngspice thread a run, eight runs at a time) ran the same benches and gave the same figures: the one named under Results, two of later commits that changed documents only, the fourth, of commit "Design notes: the relative pivot threshold tried against the stops at a strobe", after a change to the whole-circuit fixture had been tried and taken back, and the fifth, of commit "Design notes, README and review: the KLU solver for the whole-circuit decks, its CI run and the stop at a strobe", after the KLU solver had been tried and taken back. Each run's time from its deck's start to the end of its log, in the first, the fourth and the fifth of them:

| Bench | Runs | Each (min), first / fourth / fifth CI run | Together (core-minutes), first / fourth / fifth |
|---|---|---|---|
| trim | 24 | 5.0 to 6.9 / 6.6 to 9.2 / 7.6 to 10.2 | 133 / 175 / 204 |
| trim_sound | 4 | 5.0 to 5.2 / 6.6 to 7.1 / 8.1 to 8.6 | 20 / 28 / 33 |
| main | 3 | 5.0 to 5.3 / 6.5 to 6.8 / 8.7 to 8.8 | 16 / 20 / 26 |
| psrr | 27 | 0.13 to 0.19 / 0.14 to 0.27 / 0.16 to 0.24 | 4 / 5 / 5 |
| model | 3 | 0.9 to 1.0 / 1.1 to 1.2 / 1.4 to 1.6 | 3 / 3 / 4 |
| stab | 3 | 0.3 to 0.4 / 0.3 to 0.4 / 0.4 to 0.5 | 1 / 1 / 1.5 |
| thd, span, noise, ac | 3 each | 0.05 to 0.3 / 0.05 to 0.4 / 0.06 to 0.4 | 2 / 2 / 2 |
| idd | 1 | 0.5 / 0.6 / 0.7 | 0.5 / 0.6 / 0.7 |
| sar_flow, sar_bench | 1 each | 0.8 / 1.0 / 1.2, a few seconds | 1 / 1 / 1.3 |
| all benches of signoff/nitvox.toml | | | 179 / 236 / 279 |
| whole CI (install, build, tests, both configurations) | | 24.3 min (1457 s) / 32.0 min (1922 s) / 37.6 min (2256 s); the second and third took 30.8 min (1846 s) and 32.2 min (1930 s) | |

A sixth CI run, of commit "README, notes and review: the fifth CI run of the same benches (2256 s, 279 core-minutes) and a run keeping only the measured vectors" (documents only since the fifth), took 36.8 min (2208 s) and ended with SIGNOFF PASS for both configurations; its bench times were not tabulated.

The runs had the same decks and nothing else on the machine, yet every whole-circuit run took 28 to 35% longer in the second to fourth and 50 to 75% longer in the fifth than in the first, so this machine's speed varies by that much from one run to the next. A typical trim run (sample 1, beside one other run, `rusage all`) took 353 s on one day and 462 s on the day of the fifth CI run, with about the same 7,400 to 7,500 accepted time points and 36,300 to 36,600 iterations, so the work was the same and the machine slower. CI takes 24 to 38 minutes on it against the 30 it aims at: within it on a fast run, over it by up to 7.6 minutes on a slow one. The sign-off is 179 to 279 core-minutes against the 240 it aims at: a machine with 4 cores would take 50 to 75 minutes, and one with 2 cores 95 to 145, over CI's 120-minute stop on the slowest day. The 31 whole-circuit transients with a search (24 trim runs, three main runs and four trim_sound cases) keep CI this long: they are 169 of the 179 core-minutes in the first run and 263 of the 279 in the fifth. Each simulates every block on transistors with the SAR as about 800 standard-cell transistors, and almost all of a run is spent at the clock's 64 edges, which need 0.5 ns breakpoints where the SAR's clock buffer switches or the flops lose their state. Since the first cut (472 core-minutes) the clock stops after the search, the psrr bench sweeps both frequencies in one analysis, the breakpoints cover only the switching part of each edge, the pivot floor is 1e-15 (2.5 times faster at slow_cold), and idd runs with the clock stopped. The chain fixture now starts each operating point from generated guesses (`make nodesets`, bench/nodeset_chain.inc), which brought a solve from about 3,300 Newton iterations to 7 to 18 and the psrr runs from about a minute to 10 s, with the same figures within the operating point's tolerance. The whole-circuit fixture keeps ngspice's own start (3,100 to 3,300 iterations, about 30 s a run): with the guesses there, two of the 24 trim runs stopped with "timestep too small" 10 ns into a strobe, the stop that any change to a whole-circuit deck has moved onto one or two runs in 32. Second-order gear would halve the search runs but stopped four fast_hot samples and lost a flop's state in one slow_cold sample, so it is not used (doc/design_notes.rst, run time and operating points). The KLU solver, started from generated guesses, factors the matrix six times faster and took a trim run from about 410 s to 270 s. Its CI run took 17.9 minutes (1074 s) but stopped three of the 24 trim runs 10 to 11 ns into a strobe, so the whole-circuit decks went back to the sparse solver (doc/design_notes.rst, KLU). A shorter CI needs the cause of that stop found first: in the one run examined it is a collapse of the time step at a clean comparator decision, which one option or another moves from run to run but none has removed. Keeping only the vectors that a whole-circuit bench measures (`.save`) cut a trim run's memory from 544 MB to 113 MB but not its time (the same 10,163 time points; 462 s with every vector against 489 s, side by side), so the benches keep every vector.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and nitvox_chain and nitvox_top that only wire them |
| rtl/ | the SAR in SystemVerilog |
| bench/ | plain ngspice testbenches and their fixtures; sar/ holds the SAR's SystemVerilog testbench and reset test; model/ the model's block benches; crossings/, calibration/, plots/ and nodeset/ hold the configurations and benches that run outside CI; nodeset_chain.inc is generated by `make nodesets` |
| scripts/ | SAR netlist writer, SAR bench and flow runners, testbench clock writer, tone fit for THD and gain, rule check of the GDS, block offset reader, the chain fixture's operating-point guesses, datasheet table and plots |
| layout/ | the layout script of nitvox_icb |
| flow/ | the SAR's OpenROAD flow settings and constraints |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| model/ | the model of the channel, its command bench, and the dynamic range and calibration records' scripts |
| doc/ | datasheet, design review table, design notes, the model's records and the plots |
| tests/ | tests of the scripts and the model; cases/ holds the loop-gain test deck; faults/ holds the planted circuit, layout and logic faults |
