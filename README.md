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

Simulations of the whole channel with the input conversion block extracted from its layout (capacitance only) and every other block as its schematic, the SAR as synthesised standard cells. The figures are from the CI run of `.ci/run` in a fresh clone of commit "SAR testbench, reset test and OpenROAD flow as command benches, planted logic fault; pending rows from the CI run" on 2026-12-25, which ran `signoff run signoff/nitvox.toml` with 8 cores. Rows with mismatch show the worst of their 8 fixed-seed samples; rows over codes show the worst of codes 0, 32 and 63.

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
| THD, 50 mV peak at 1 kHz (%) | at most 0.1 | 0.00147 | 0.000409 | 0.0665 | thd |
| Supply rejection at 1 kHz, worst code and sample (dB) | at least 45 | 79.7 | 79.7 | 74.0 | psrr |
| Supply rejection at 100 kHz, worst code (dB, stretch) | at least 30 | 62.6 | 62.3 | 63.1 | psrr |
| Trim span above / below mid code (V) | at least 0.4 | 0.490 / 0.505 | 0.536 / 0.553 | 0.444 / 0.459 | span |
| Offset before trim, largest sample (mV, reported) | none | 145 | 147 | 140 | trim |
| Offset after trim, worst sample (mV) | at most 25 | 7.4 | 8.1 | 8.5 | trim |
| Search time (us) | at most 1000 | 605 | 605 | 605 | trim |
| Whole circuit: calibrate, then gain at 1 kHz (dB) | 18.5 to 21.5 | 20.55 | 20.56 | 20.53 | main |
| Phase margin: follower, VCM buffer, S2D, gain stage, filter buffers (deg, worst loop of each) | at least 45 | 73, 69, 69, 70, 86 | 75, 73, 72, 73, 90 | 71, 64, 67, 66, 82 | stab |
| Current from the 3.3 V rail (mA) | at most 1.5 | 0.654 |  |  | idd |
| Offset after a search with a 5 mV peak 1 kHz tone: phases 0 and 180 from the start, then the last strobe on the peak and on the trough (mV, project's own row) | at most 25 | 2.5, 13.3, no value (run stopped), 2.4 | | | trim_sound |

In the main bench the whole circuit calibrates from its quiet operating point (code 31 with 2.5 mV left at typical, code 31 with 2.9 mV left at slow_cold, code 31 with 0.8 mV left at fast_hot) and then amplifies a 20 mV peak 1 kHz tone. The supply current is a row at typical only, as the specification states it. The rows not met yet (the model, and the trim_sound case below) and the parts not built yet are on the pending list, which CI prints.

All 24 trim runs and the three main runs finished in this CI run. One of the four trim_sound cases, the last strobe on the tone's peak, stopped with "timestep too small" 12 ns into its first strobe (710.012 us), so the trim_sound row has no value there and is on the pending list. Its own deck finished with a 1 pF capacitor on VREF or with the default pivot floor. Such stops have come and gone with every change to the whole-circuit decks, always within about 20 ns of a clock or strobe edge, and their cause is not found yet (doc/design_notes.rst, run time).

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

At power-up the host holds RST_N low until MIC has settled on its divider, about 7 tau with tau = r_DS (C_MCM + C_TOT): 3.5 ms at fast_hot and of the order of seconds cold. It then raises RST_N. The SAR synchronises RST_N, tries code 32 at once, then steps by 16, 8, 4, 2 and 1 with holds of 6, 5, 4, 4 and 3 clock periods before each strobe, so DONE rises 31 clock edges after RST_N (605 us in the trim bench). When DONE rises, a half-size DAC unit moves across to centre the residual, and the strobe stays low from then on. The clock must run with clean, driven edges from before RST_N rises until the host has seen DONE high, which takes 31 rising edges after RST_N, or 32 when RST_N rises close to an edge. After that the clock may stop at either level, but it must stay driven (a floating CLK pin leaves the clock buffer's input near its threshold), and it must run again before RST_N is next raised, because RST_N low clears DONE and the code. DONE is not synchronous to the host's clock, so the host synchronises it.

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

Tools used from the machine: Yosys (with read_slang), ngspice 45, KLayout and its Python module klayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, klayout and pytest (installed by `.ci/run`). The sign-off runs Magic and Netgen itself for extraction and LVS.

## Run times

From the CI run named under Results (8 cores, one ngspice thread a run, eight runs at a time), each run's time from its deck's start to the end of its log:

| Bench | Runs | Each (min) | Together (core-minutes) |
|---|---|---|---|
| trim | 24 | 7.0 to 10.2 | 191 |
| psrr | 27 | 0.9 to 1.7 | 37 |
| trim_sound | 4 | 1.6 to 9.0 (the short one stopped) | 28 |
| main | 3 | 7.6 to 8.1 | 23 |
| stab | 3 | 2.0 to 2.2 | 6 |
| thd, span, noise, ac | 3 each | 0.5 to 0.9 | 8 |
| idd | 1 | 0.6 | 1 |
| sar_flow, sar_bench | 1 each | about 1, a few seconds | 1 |
| all benches of signoff/nitvox.toml | | | 295 |
| whole CI (`.ci/run` in a fresh clone: install, build, tests, both configurations) | | 42.1 min (2528 s) | |

CI takes 42 minutes, longer than the 30 minutes it aims at. The runs that keep it there are the 31 whole-circuit transients with a search (24 trim runs, three main runs and four trim_sound cases), each of every block on transistors with the SAR as about 800 standard-cell transistors, at 7 to 10 minutes each while eight run at once. Almost all of a search run is spent at the clock's 64 edges, which need 0.5 ns breakpoints where the SAR's clock buffer switches or the flops lose their state, and its operating point alone takes over 3,000 Newton iterations. Since the first cut (472 core-minutes) the clock stops after the search, the psrr bench sweeps both frequencies in one analysis, the breakpoints cover only the switching part of each edge, the pivot floor is 1e-15 (2.5 times faster at slow_cold), and idd runs with the clock stopped. Second-order gear would halve the search runs but stopped four fast_hot samples and lost a flop's state in one slow_cold sample, so it is not used (doc/design_notes.rst, run time). The sign-off is about 300 core-minutes, above the 240 it aims at: a machine with 4 cores would take about 80 minutes, and one with 2 cores would exceed CI's 120 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and nitvox_chain and nitvox_top that only wire them |
| rtl/ | the SAR in SystemVerilog |
| bench/ | plain ngspice testbenches and their fixtures; sar/ holds the SAR's SystemVerilog testbench and reset test; crossings/ holds the configuration and bench that run outside CI |
| scripts/ | SAR netlist writer, SAR bench and flow runners, testbench clock writer, tone fit for THD and gain, rule check of the GDS |
| layout/ | the layout script of nitvox_icb |
| flow/ | the SAR's OpenROAD flow settings and constraints |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes and the layout picture |
| tests/ | tests of the scripts; faults/ holds the planted layout and logic faults |
