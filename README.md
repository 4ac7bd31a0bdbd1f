# Nitvox

Nitvox is an analog front end for a 1 pF MEMS capacitive microphone on IHP SG13G2, made for an industrial noise dosimeter. It reads the microphone by constant charge: a stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node at half the reference, and a two-stage Miller OTA follows it at unity gain. A fully differential converter, a resistive gain stage and one Sallen-Key low-pass a side give about 20 dB from the acoustic source to a differential output. There are no coupling capacitors, so at start-up a SAR in sg13g2_stdcell logic strobes a StrongARM comparator on the output and sets a 6-bit current DAC in the gain stage's summing nodes until the output offset is trimmed. The input conversion block (nitvox_icb) and the four blocks of the signal path (nitvox_s2d, nitvox_gain, nitvox_lpf, nitvox_bias) are each drawn by a klayout.db script, and every chain and whole-circuit bench simulates their extracted netlists. The DAC, the comparator, the shifters and the SAR are still schematics, with estimated wiring.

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

Simulations of the whole channel with the input conversion block and the four signal-path blocks extracted from their layouts (capacitance only), the DAC, the comparator and the shifters as schematics with estimated wiring, and the SAR as synthesised standard cells. The figures are from the CI run of `.ci/run` in a fresh clone of commit "Equal-length redraw taken back: the S2D, gain and bias layouts and the whole-circuit guesses as before, since with them the whole-circuit runs failed (operating point at slow_cold, then a stop at a strobe); the drawn blocks' benches keep the guesses on the chain's nets; pending row on the wire lengths again" on 2026-12-26 (2789 s), which ran `signoff run` on every configuration with 8 cores and ended with SIGNOFF PASS for all six. signoff reports the models configuration's rows as met on the schematic because the DAC, the comparator and the shifters are not drawn yet. Its figures are the same to the printed digits as those of the earlier CI runs of the same whole-circuit decks, of commits "Whole-circuit decks on KLU with the chain's starting guesses at code 32 and the up-shifters' reset states, because the extracted signal path fills the sparse factors in; picture of the four drawn blocks" (2860 s) and "README and design notes: the shared drawing module, the three open items and the S2D's unequal wire lengths" (2760 s). Three CI runs between them failed in the models configuration: one for a cause that was not read, and two of a redraw to equal wire lengths that was taken back (doc/design_notes.rst, KLU and equal wire lengths). The commits after it changed documents only. Rows with mismatch show the worst of their 8 fixed-seed samples; rows over codes show the worst of codes 0, 32 and 63.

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
| Offset after a search with a 5 mV peak 1 kHz tone: phases 0 and 180 from the start, then the last strobe on the peak and on the trough (mV, project's own row) | at most 25 | 2.6, 13.2, 13.1, 2.4 | | | trim_sound |
| Model gain at 1 kHz against the chain on transistors (dB, model) | at most 0.3 | 0.0004 | 0.0005 | 0.0004 | model |

In the main bench the whole circuit calibrates from its quiet operating point (code 31 with 2.6 mV left at typical, 3.3 mV at slow_cold and 0.8 mV at fast_hot) and then amplifies a 20 mV peak 1 kHz tone. The supply current is a row at typical only, as the specification states it. The datasheet (doc/datasheet.md) has every row with its margin at each corner, the model's agreement with the transistors, the curves and the host's start-up sequence.

All 24 trim runs, the three main runs and the four trim_sound cases finish, now on the KLU solver from generated starting guesses, because the extracted signal path filled the sparse solver's factors in five times over and made each whole-circuit run 2.7 times as long (doc/design_notes.rst, sparse factors). Earlier set-ups had stopped one or two of these runs with "timestep too small" 10 to 12 ns into a strobe; this run stopped none, but the cause of those stops has not been found, so every change to the whole-circuit decks still needs a full sign-off run. A redraw of the S2D, the gain stage and the VCM buffer to equal wire lengths made the operating point at slow_cold fail in the main deck and in one trim run, and with the guesses mended it stopped trim typical sample 7 at a strobe; it was taken back (doc/design_notes.rst, equal wire lengths). The S2D's differential loop had only 14 to 16 degrees of phase margin, which the stab bench's voltage injection had read as 69; the bench now injects voltage and current, and the S2D has a feedforward capacitor across each feedback resistor (doc/design_notes.rst, doc/design_review.rst M1).

Each block's shortest bench also ran once outside CI at the corner crossings (slow and hot, fast and hot at 3.0 V, MOS against passives, and skewed MOS for the shifters and the comparator), and every row was met there (`make crossings`, table in doc/design_notes.rst). Those runs were made with the signal path as schematics and have not been repeated with it drawn.

## Input block layout

![nitvox_icb](doc/nitvox_icb_layout.png)

nitvox_icb is drawn by `layout/nitvox_icb.py` from the kit's PCells and checked in its own configuration, `signoff/nitvox_icb.toml` (kind analog): the kit's KLayout DRC deck, LVS against `spice/nitvox_icb.spice`, extraction of capacitance, and the icb bench, which loads the block with its bias and the S2D input. The eight divider devices sit in one row, each in its own n-well tied to its source, with the upper and lower halves interleaved about MIC (U L L U L U U L, the tap devices in the middle). MIC is one short Metal2 wire from the tap to the follower's gates. The input pair is interdigitated (dummy, A, B, B, A, dummy, four 15 um fingers a side) in one n-well on its common source with a tie ring, and the mirror load is matched the same way. The Miller capacitor and its nulling resistor sit at the far side from MIC. `scripts/rules.py` checks LU.b and the wide-metal spacing rules on the GDS as well.

| Figure (CI run as above) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Cp2 of the block alone, extracted (fF, at most 100) | 26.2 | 25.6 | 27.5 |
| Area (um2, reported) | 10,268 (130.8 um x 78.5 um) | | |
| DRC errors, LVS | 0, match | | |

Of the 31 fF of MIC wiring, 23 fF couples to the pair's common source, which follows MIC, so Cp2 is lower than the schematic's 42 fF. The kit's extraction rules leave n-wells out, so the benches carry the two wells that load MIC and the common source as capacitors worked out from the drawn wells (12 fF and 74 fF), which the pending list records.

## Signal path layout

![The drawn S2D, gain stage, filter and bias block](doc/signal_path_layout.png)

The S2D, the gain stage, the filter (one cell, placed once a side) and the bias block are each drawn by their own script in `layout/` and checked in their own configuration of kind analog (`signoff/nitvox_s2d.toml` and so on): the kit's DRC deck, LVS, extraction of capacitance, and a bench that places the extracted block in the whole chain (`bench/chain_probed.inc`), with the other blocks as schematics, the host fixture's wells and its real source and load. Each bench prints the block's phase margin, the worst of its loops by voltage and current injection, and what layout can move in its transfer.

- nitvox_s2d: the eight 50 kOhm units in one array with dummies (Rin and Rf of each side placed symmetrically), the input pair as a common-centroid quad in one n-well on its tail, the Miller and feedforward capacitors mirrored about the middle.
- nitvox_gain: Rin of both sides at the centre of one 30-slot array, each side's twelve Rf units placed so that its centroid falls on its own Rin, dummies at both ends and the 400 Ohm segments beside them. SUMP and SUMN leave the array as equal wires toward the DAC's edge.
- nitvox_lpf: C1's four units at the corners of a 3 x 2 array around C2's two, the eight 250 kOhm units interleaved beside it, the buffer pair A B B A in one n-well.
- nitvox_bias: the VREF/2 divider interleaved about its tap (U L L U L U U L), the eight mirror sinks in one row with a dummy at each end and their cascodes above, the VCM buffer's pair A B B A with a well tie down the middle, and the 8 pF Miller capacitor as two 4 pF units.

| Figure (CI run as above, extracted) | typical | slow_cold | fast_hot |
|---|---|---|---|
| S2D: phase margin DM / CM (deg, at least 45) | 62.7 / 69.4 | 65.4 / 71.8 | 59.4 / 66.1 |
| S2D: stage gain | 0.9996 | 0.9997 | 0.9995 |
| Gain stage: phase margin DM / CM (deg, at least 45) | 83.0 / 68.8 | 82.9 / 71.4 | 83.6 / 65.2 |
| Gain stage: stage gain | 12.017 | 12.017 | 12.016 |
| Filter: phase margin (deg, at least 45) | 86.0 | 89.6 | 81.9 |
| Filter: f_0 (kHz) and Q | 11.63, 0.7033 | 9.67, 0.7035 | 14.20, 0.7033 |
| Bias: VCM buffer phase margin (deg, at least 45) | 67.7 | 71.7 | 63.2 |
| Bias: VCM against VREF/2 (mV) | -0.31 | -0.26 | -0.48 |

| Block | Area (um2, reported) | DRC errors, LVS |
|---|---|---|
| nitvox_s2d | 29,035 | 0, match |
| nitvox_gain | 26,112 | 0, match |
| nitvox_lpf (one side) | 44,510 | 0, match |
| nitvox_bias | 25,370 | 0, match |

The areas are 40 to 70% over the plan's estimates, mostly in routing channels and in space beside the capacitor arrays. Differential pairs run side by side, but not every pair is drawn to one length: the S2D's INP/INN, SP/SN and OUTP/OUTN, the VCM buffer's first-stage outputs x and y, and the gain stage's GP/GN and dp/dn differ by 14 to 54 um (drawn metal of each net summed by a script outside the project), which the pending list records. A redraw with every pair within 3 um passed DRC, LVS and the three blocks' rows, but the whole-circuit runs with it failed twice (doc/design_notes.rst, equal wire lengths), so it was taken back. Each loop break is a pair of pins joined in `nitvox_chain` (SP and GP, CMS and CMG, OUT and FB, VCM and VCMFB), so the benches can place a probe between them. The extraction leaves n-wells out, so the fixtures carry each well on a signal node as a capacitor from the drawn well (76 to 232 fF on the input pairs' tails), which the pending list records.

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

Each fault is a patch that signoff applies to a copy of the project, and each patch's first lines say that it is a deliberate test bug. The figures that catch them are from the fault runs of the CI run named under Results.

| Fault | Slip | Caught by |
|---|---|---|
| gain_rin_slip | the gain array's two input units drawn at half their width, so Rf/Rin is about 6 (layout script) | gain_1k on the extracted gain stage (14.62 to 14.65 dB) |
| dac_unit_slip | the DAC's unit sinks lengthened to 80 um against the 40 um reference array, so each unit carries half its current | span_up (0.22 to 0.27 V) |
| sar_hold_short | one hold of the SAR one period short | sar_bench |
| icb_cut_mic | the MIC wire to the follower's gates cut in the layout script | LVS of nitvox_icb |
| gain_rf_unit_missing | the first Rf unit of the P side left out of the gain array | LVS of nitvox_gain (port SUMP lacks one resistor end) |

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

`make layout` writes the GDS of the five drawn blocks to build/layout/ and `make rules` runs the project's own rule check on each; both are part of `make test`. `make crossings` runs the block benches at the corner crossings, outside CI (about 15 minutes on two cores).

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
| `make nodesets` | the chain fixture's operating points at the three corners, bench/nodeset_chain.inc, bench/nodeset_top.inc and bench/nodeset_nets.inc | 2.5 to 4.7 minutes on three cores |

## Release sign-off

The release run (`signoff run --release`) was not repeated for the drawn signal path. The last one, `signoff run signoff/nitvox.toml --release -j 8` on commit "Whole-circuit fixture keeps ngspice's own operating-point start; guesses for the chain fixture only" (input block extracted, every other block schematic), ended with **SIGNOFF PASS**, as did `signoff run signoff/nitvox_icb.toml --release`. The project's own list, signoff/pending, holds three items that signoff does not judge: the precharge mode, which is beyond the specification and not built, the n-well diodes that signoff does not accept from the kit (a 'tool:' row, with the wells carried as capacitors in the fixtures), and the differential wires of the S2D, the gain stage and the VCM buffer that are not yet drawn to one length.

## Run times

The CI run named under Results took 46.5 minutes (2789 s) on 8 cores, over the 30 that CI aims at. The models configuration's spec check took 2338 s of it, and the five drawn blocks' own configurations about 2 minutes each. Each run's time from its deck's start to the end of its log:

| Bench | Runs | Each (min) | Together (core-minutes) |
|---|---|---|---|
| trim | 24 | 6.7 to 8.1 | 183 |
| trim_sound | 4 | 7.4 to 7.6 | 30 |
| main | 3 | 7.3 to 7.5 | 22 |
| psrr | 27 | 0.4 to 1.4 | 22 |
| stab | 3 | 1.2 to 9.2 | 13 |
| thd, idd, noise, span, ac | 13 | 0.2 to 1.5 | 7 |
| all benches of signoff/nitvox.toml but the model and the SAR | | | 277 |

The whole-circuit runs now use KLU and take 6 to 8.5 minutes each (6.2 to 8.5 in the 2860 s run), where the sparse solver with the schematic signal path took 5 to 10 (below); with the sparse solver and the extracted signal path a typical trim run took 2.7 times as long as before, which is why the decks moved to KLU. The chain benches still use the sparse solver, and with the extracted blocks their operating points and factors cost more: the stab bench at slow_cold took 9.1 to 9.8 minutes in these runs and became the last run to finish. CI runs four rounds of whole-circuit runs on 8 cores, so its time is about four such runs plus that tail and the drawn blocks' configurations.

The earlier runs below had the input block extracted and every other block schematic, with the whole-circuit decks on the sparse solver.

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
| bench/ | plain ngspice testbenches and their fixtures; sar/ holds the SAR's SystemVerilog testbench and reset test; model/ the model's block benches; crossings/, calibration/, plots/ and nodeset/ hold the configurations and benches that run outside CI; nodeset_chain.inc and nodeset_top.inc are generated by `make nodesets`; chain_probed.inc is the chain's wiring with a probe at each loop break |
| scripts/ | SAR netlist writer, SAR bench and flow runners, testbench clock writer, tone fit for THD and gain, rule check of the GDS, block offset reader, the fixtures' operating-point guesses, datasheet table and plots, picture of the drawn blocks |
| layout/ | the layout scripts of the five drawn blocks and the kit set-up and wiring primitives they share (drawing.py) |
| flow/ | the SAR's OpenROAD flow settings and constraints |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| model/ | the model of the channel, its command bench, and the dynamic range and calibration records' scripts |
| doc/ | datasheet, design review table, design notes, the model's records and the plots |
| tests/ | tests of the scripts and the model; cases/ holds the loop-gain test deck; faults/ holds the planted circuit, layout and logic faults |
