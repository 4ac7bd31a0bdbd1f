* host supplies and references for the chain benches
vdd vdd 0 {vdd} ac 0
vddl vddl 0 {vddl}
vrefhost vrefhost 0 2.4
rrefhost vrefhost vref 1k
* VREF pin: pad, ESD and bond capacitance, as on IBIAS
cpinref vref 0 1p
ibias vdd ibias 2u
* IBIAS pin: pad, ESD and bond capacitance
cpinbias ibias 0 1p
