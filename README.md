# Nitvox

Nitvox is an analog front end for a 1 pF MEMS capacitive microphone on IHP SG13G2, made for an industrial noise dosimeter. It reads the microphone by constant charge: a stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node (MIC) at half the reference, and a two-stage Miller OTA follows it at unity gain. A fully differential converter (S2D), a x12 resistive gain stage and one Sallen-Key low-pass a side give about 20.5 dB from the acoustic source to a differential output. There are no coupling capacitors, so at start-up a SAR in sg13g2_stdcell logic at 1.2 V strobes a StrongARM comparator on the output and sets a 6-bit current DAC in the gain stage's summing nodes until the output offset is trimmed.

The input block and the four signal-path blocks are drawn, and the benches simulate them extracted. The DAC, the comparator, the level shifters and the SAR are still schematics with estimated wiring.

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
make main      # whole circuit at typical: calibrate, then amplify a 1 kHz tone
make test      # SAR netlist, testbench clock, the five GDS, rule check and tests
make signoff   # every bench at the three corners against the specification
```

`make main` and `make test` first install the Python packages they import (pytest, numpy, klayout) if one is missing, and `make signoff` comes after them. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

The sign-off tool `signoff` is installed on the design machines. The project needs it but does not contain it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), which CI prints. The limits in `signoff/*.limits.toml` are exact copies of the locked specification.

Tools used from the machine: Yosys with read_slang, Icarus Verilog, ngspice 45, the OpenROAD flow scripts, KLayout, Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. The sign-off runs Magic and Netgen itself. The datasheet's plots (`make plots`, `make model-plots`) also need matplotlib, which the make targets do not install.

## Results

The figures are from the CI run of `.ci/run` in a fresh clone of commit 85c11a4 ("The step collapse at a strobe found and mended ...") on 2026-12-26. It ran `signoff run` on all six configurations with 8 cores in 4445 s, with other simulations on the machine, and ended with SIGNOFF PASS for each, with every one of the 27 whole-circuit runs finished. A second CI run of the same decks (commit 325a8d9) took 3763 s alone and gave the same values. The drawn blocks were extracted (capacitance only) and the SAR was synthesised standard cells. Every figure below is the same to its printed digits as in the CI run of commit a547f73, before the whole-circuit runs took a tighter truncation tolerance.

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
| Phase margin, worst loop: follower, VCM buffer, S2D, gain stage, filter buffers (deg) | at least 45 | 73, 68, 63, 69, 86 | 75, 72, 65, 71, 90 | 71, 63, 59, 65, 82 | stab |
| Current from the 3.3 V rail (mA) | at most 1.5 | 0.651 |  |  | idd |
| Model gain at 1 kHz against the chain on transistors (dB, model) | at most 0.3 | 0.0004 | 0.0005 | 0.0004 | model |

Rows with mismatch show the worst of 8 fixed-seed samples, and rows over codes the worst of codes 0, 32 and 63. signoff reports the models configuration's rows as met on the schematic because the DAC, the comparator and the shifters are not drawn yet.

CI takes longer than the 30 minutes it aims at. The 27 whole-circuit transients run four rounds on 8 cores, and each now takes about a third longer than before, because the whole-circuit decks use a truncation tolerance of 3 instead of ngspice's 7. With the default, a Newton attempt inside the SAR's standard cells could now and then diverge to NaN and stop a run with "timestep too small". The datasheet's run-time section has each bench's time, and the design notes have the cause and the evidence.

## Open items

Each is on the pending list.

- The differential wires of the S2D, the gain stage and the VCM buffer are not all drawn to one length.
- signoff does not accept the kit's plain n-well diode, so the well on MIC and the amplifiers' wells on signal nodes are modelled in the fixtures as junction capacitance, without the diodes' leakage, which at 70 C moves MIC and the untrimmed offset.
- A precharge mode that would shorten the host's wait at start-up is beyond the specification and not built.
- The DAC, the comparator and the shifters are not drawn yet.

## Pins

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

After power-up the host holds RST_N low until MIC has settled (29.8 ms at fast_hot to 10.6 s at slow_cold, model), then raises it. DONE rises 31 clock edges later. The datasheet's Integration section gives the full sequence.

## Layout

![nitvox_icb](doc/nitvox_icb_layout.png)

![The drawn S2D, gain stage, filter and bias block](doc/signal_path_layout.png)

Each drawn block has its own script in `layout/` and its own configuration, `signoff/nitvox_<block>.toml`, with DRC, LVS against `spice/`, capacitance extraction and a bench of the extracted block in the chain. `scripts/rules.py` also checks LU.b and wide-metal spacing.

| Block | Area (um2) | DRC errors, LVS |
|---|---|---|
| nitvox_icb | 10,268 | 0, match |
| nitvox_s2d | 29,035 | 0, match |
| nitvox_gain | 26,112 | 0, match |
| nitvox_lpf (one a side) | 44,510 | 0, match |
| nitvox_bias | 25,370 | 0, match |

## Where the rest is

The datasheet has every row with its margins, the model against the transistors, the curves, the layouts' matching and extracted figures, the start-up sequence, the SAR's logic checks, the planted faults, the records made outside CI and the run time. The design notes record what failed during design and why, with the history of the CI runs. The design review works concrete cases through the plan.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and nitvox_chain and nitvox_top, which only wire them |
| rtl/ | the SAR in SystemVerilog |
| bench/ | ngspice testbenches and fixtures, the SAR's testbench (sar/), the model's block benches (model/), configurations run outside CI, and operating-point guesses from `make nodesets` |
| scripts/ | netlist writer, bench and flow runners, rule check, record, table and plot writers |
| layout/ | the drawn blocks' scripts and their shared kit set-up and wiring |
| flow/ | the SAR's OpenROAD settings and constraints |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| model/ | the channel's model, its command bench and the model records' scripts |
| doc/ | datasheet, design notes, design review, records and plots |
| tests/ | tests of the scripts and the model, a loop-gain test deck (cases/) and the planted faults (faults/) |
