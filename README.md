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

Schematic simulations of the whole channel (every block on transistors, the SAR as synthesised standard cells), made by `signoff sim signoff/nitvox.toml BENCH --corner CORNER` on the first-cut netlists. Mismatch rows show the nominal circuit here; their fixed-seed samples run in `signoff run`.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 20.42 | 20.43 | 20.41 | ac |
| Low -3 dB corner (Hz) | at most 60 | 1.97 | 0.114 | 42.5 | ac |
| Upper -3 dB corner (kHz, stretch) | 8 to 16 | 11.6 | 9.66 | 14.2 | ac |
| r_DS at MIC (GOhm) | at least 2.2 | 70.8 | 1223 | 3.28 | ac |
| Cp2 (fF) | at most 100 | 44.4 | 43.8 | 45.1 | ac |
| k = C_MCM/(C_MCM+C_TOT) | at least 0.83 | 0.874 | 0.874 | 0.873 | ac |
| f_L formula against simulation (%) | at most 10 | 0.35 | 0.36 | 0.37 | ac |
| Input noise at 1 kHz, worst code (uV/rtHz) | at most 0.8 | 0.207 | 0.193 | 0.405 | noise |
| THD, 50 mV peak at 1 kHz (%) | at most 0.1 | 0.0028 | 0.0023 | 0.063 | thd |
| Trim span above / below mid code (V) | at least 0.4 | 0.490 / 0.505 | 0.536 / 0.553 | 0.444 / 0.459 | span |
| Phase margin, follower / VCM buffer (deg) | at least 45 | 76 / 69 | 78 / 73 | 74 / 64 | stab |
| Phase margin, S2D / gain / filter, lowest loop (deg) | at least 45 | 69 / 70 / 86 | 72 / 73 / 90 | 67 / 66 / 82 | stab |
| Offset after trim, nominal circuit (mV) | at most 25 | 8.1 | | | trim |
| Search time (us) | at most 1000 | 605 | | | trim |
| Whole circuit: calibrate, then gain at 1 kHz (dB) | 18.5 to 21.5 | 20.42 | | | main |

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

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

Measured on this machine (8 cores), one ngspice thread a run:

| Run | Time |
|---|---|
| trim, typical, one run (`signoff sim signoff/nitvox.toml trim --corner typical --samples 0`) | 4 min 20 s |
| main, typical (`signoff sim signoff/nitvox.toml main --corner typical`) | 4 min 30 s |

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
