# Nitvox

Nitvox is an analog front end for a 1 pF MEMS capacitive microphone on IHP SG13G2, made for an industrial noise dosimeter. It reads the microphone by constant charge: a stack of diode-connected sg13_hv PMOS in subthreshold holds the microphone node at half the reference, and a two-stage Miller OTA follows it at unity gain. A fully differential converter, a resistive gain stage and one Sallen-Key low-pass a side give about 20 dB from the acoustic source to a differential output. There are no coupling capacitors, so at start-up a SAR in sg13g2_stdcell logic strobes a StrongARM comparator on the output and sets a 6-bit current DAC in the gain stage's summing nodes until the output offset is trimmed.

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

Schematic simulations of the whole channel (every block on transistors, the SAR as synthesised standard cells), from the first CI run of `.ci/run` in a fresh clone on 2026-12-24 (3871 s, commit "Operating point by 1000 direct iterations, follower pair well as capacitance, trim case with sound"), which ran `signoff run signoff/nitvox.toml` with 8 cores. Rows with mismatch show the worst of their 8 fixed-seed samples; rows over codes show the worst of codes 0, 32 and 63. Nothing here is extracted yet.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 20.44 | 20.44 | 20.42 | ac |
| Low -3 dB corner (Hz) | at most 60 | 1.97 | 0.114 | 42.6 | ac |
| Upper -3 dB corner (kHz, stretch) | 8 to 16 | 11.6 | 9.66 | 14.2 | ac |
| r_DS at MIC (GOhm) | at least 2.2 | 70.9 | 1230 | 3.28 | ac |
| Cp2 (fF) | at most 100 | 42.4 | 41.9 | 42.9 | ac |
| k = C_MCM/(C_MCM+C_TOT) | at least 0.83 | 0.875 | 0.876 | 0.875 | ac |
| f_L formula against simulation (%) | at most 10 | 0.33 | 0.32 | 0.36 | ac |
| Input noise at 1 kHz, worst code (uV/rtHz) | at most 0.8 | 0.207 | 0.193 | 0.402 | noise |
| THD, 50 mV peak at 1 kHz (%) | at most 0.1 | 0.0017 | 0.0004 | 0.065 | thd |
| Supply rejection at 1 kHz, worst code and sample (dB) | at least 45 | 79.4 | 79.2 | 73.8 | psrr |
| Supply rejection at 100 kHz, worst code (dB, stretch) | at least 30 | 62.9 | 62.5 | 63.3 | psrr |
| Trim span above / below mid code (V) | at least 0.4 | 0.490 / 0.505 | 0.536 / 0.553 | 0.444 / 0.459 | span |
| Offset before trim, largest sample (mV, reported) | none | 151 | 150 | 152 | trim |
| Offset after trim, worst sample (mV) | at most 25 | 6.8 | 8.6 | 6.4 | trim |
| Search time (us) | at most 1000 | 605 | 605 | 605 | trim |
| Whole circuit: calibrate, then gain at 1 kHz (dB) | 18.5 to 21.5 | 20.43 | 20.43 | 20.41 | main |
| Phase margin: follower, VCM buffer, S2D, gain stage, filter buffers (deg, worst loop of each) | at least 45 | 76, 69, 69, 70, 86 | 78, 73, 72, 73, 90 | 74, 64, 67, 66, 82 | stab |
| Current from the 3.3 V rail (mA) | at most 1.5 | 0.654 | | | idd |
| Offset after a search with a 5 mV peak 1 kHz tone, phases 0 and 180 (mV, project's own row) | at most 25 | 2.3, 13.5 | | | trim_sound |

In the main bench the whole circuit calibrates from its quiet operating point (code 31 at every corner, 2.4 mV left at typical, 3.4 mV at slow_cold, 0.5 mV at fast_hot) and then amplifies a 20 mV peak 1 kHz tone. The supply current is a row at typical only, as the specification states it. The rows not met yet (the model, the SAR's own bench and flow) and the parts not built yet are on the pending list, which CI prints.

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

At power-up the host holds RST_N low until MIC has settled on its divider, about 7 tau with tau = r_DS (C_MCM + C_TOT): 3.5 ms at fast_hot and of the order of seconds cold. It then raises RST_N. The SAR synchronises RST_N, tries code 32 at once, then steps by 16, 8, 4, 2 and 1 with holds of 6, 5, 4, 4 and 3 clock periods before each strobe, so DONE rises 31 clock edges after RST_N (605 us in the trim bench). When DONE rises, a half-size DAC unit moves across to centre the residual. The clock may stop once DONE is high; the strobe stays low from then on.

The search cannot tell sound from offset. While RST_N is high and DONE low, the sound at the source must stay below about 0.2 mV peak. After DONE the host should average the output and repeat the search (RST_N low, then high) if the offset exceeds 25 mV.

## Build and run

Everything is built from source by make. The main job runs the whole circuit at typical through its calibration and then amplifies a 1 kHz tone, printing the offset after trim, the search time, the final code and the gain:

```
make main
```

The tests (the SAR build, the testbench inputs and the measurement scripts' own tests):

```
make test
```

The sign-off is `signoff`, a command installed on the design machines that this project needs but does not contain. `make signoff` runs `signoff run signoff/nitvox.toml`, which simulates every bench at the typical, slow_cold and fast_hot corners with fixed-seed mismatch where the rows ask for it, and holds each figure to the specification's limits in `signoff/nitvox.limits.toml` (an exact copy of the locked limits). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`.

Tools used from the machine: Yosys (with read_slang), ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest (installed by `.ci/run`).

## Run times

From the same CI run (8 cores, one ngspice thread a run, eight runs at a time), each run's time from its deck's start to the end of its log:

| Bench | Runs | Each (min) | Together (core-minutes) |
|---|---|---|---|
| trim, typical and fast_hot | 16 | 8 to 11 | 139 |
| trim, slow_cold | 8 | 19 to 23 (over 25 for five runs in the second CI run) | 179 |
| main | 3 | 9, 15 (slow_cold), 9 | 34 |
| psrr | 27 | 1.7 to 6.3 | 81 |
| trim_sound | 2 | 8 to 9 | 17 |
| idd | 1 | 8 | 8 |
| stab, noise, span, ac, thd | 15 | 0.5 to 2.3 | 14 |
| whole CI (`.ci/run` in a fresh clone, tests and builds included) | | 64.5 min (3871 s); 74.4 min (4465 s) in the second run | |

The second CI run, on the next commit, took 4465 s and failed: five of the eight slow_cold trim runs were stopped by the bench's 25-minute time-out, while the three that finished took 23 to 24 minutes. Every other row was met or on the pending list. The trim bench's time-out is now 45 minutes; the slow_cold trim runs were then repeated in a fresh clone on their own (`signoff sim signoff/nitvox.toml trim --corner slow_cold -j 8`): all eight finished within 1775 s, with the same figures as the first CI run (offset after trim 0.59 to 8.58 mV, search 605 us). The whole CI has not been run again since that change.

CI takes about twice the 30 minutes it aims at, and the bench that makes it so is trim: its 24 runs (8 mismatch samples at 3 corners) take 318 of the 472 core-minutes, so even perfectly packed on 8 cores the sign-off needs about an hour. Each trim run is a whole-circuit transient with the SAR as about 800 standard-cell transistors, every clock edge resolved in 0.5 ns steps because coarser steps lose the flops' state, and backward Euler integration, which was needed to run every sample, costs a factor of about 1.6 over second-order gear (doc/design_notes.rst). The two ways tried to make its steps cheaper (coarser clock-edge corners; a tighter truncation-error tolerance in place of the corners) lost the flops' state or stopped the run, so the trim bench is not shorter yet; the KLU solver ran one typical trim run in 411 s against 487 s with the default solver (`signoff sim signoff/nitvox.toml trim --corner typical --samples 0` with and without `klu` in the options, the two side by side on 2026-12-24, schematic), with the same code and offset, but in op runs of the chain at slow_cold with the default iteration limit it failed codes that the default solver solved, so it is not used. A lighter model of the SAR's idle flops is the next step.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and nitvox_chain and nitvox_top that only wire them |
| rtl/ | the SAR in SystemVerilog |
| bench/ | plain ngspice testbenches and their fixtures |
| scripts/ | SAR netlist writer, testbench clock writer, tone fit for THD and gain |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the scripts |
