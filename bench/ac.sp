Nitvox ac: gain, band edges and the microphone node
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

.control
op
alter vsrc acmag=1
ac dec 20 1m 1meg

* gain and band edges
let vd = v(outp) - v(outn)
let gdb = db(vd)
meas ac gain_1k_db find gdb at=1k
let edge_db = gain_1k_db - 3
meas ac f_low_hz when gdb=edge_db rise=1
meas ac f_high_hz when gdb=edge_db fall=1
let f_high_khz = f_high_hz / 1000

* admittance at MIC, less C_MCM: r_DS far below f_L, C_TOT at 1 kHz
let ymic = i(vimic) / v(mic)
let conductance = real(ymic)
let capacitance = imag(ymic) / (2 * pi * frequency)
meas ac g_mic find conductance at=1m
meas ac c_tot find capacitance at=1k
let rds_gohm = 1e-9 / g_mic
let cp2_ff = (c_tot - 0.1e-12) * 1e15
let k_ratio = 1e-12 / (1e-12 + c_tot)
let f_formula_hz = 1 / (2 * pi * rds_gohm * 1e9 * (1e-12 + c_tot))
let f_low_err_pct = 100 * abs(f_formula_hz - f_low_hz) / f_low_hz
print gain_1k_db f_low_hz f_high_khz rds_gohm cp2_ff k_ratio f_formula_hz f_low_err_pct
.endc
