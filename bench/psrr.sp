Nitvox psrr: supply ripple against the source at 1 kHz and 100 kHz, codes 0, 32 and 63
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

* Each code prints the rejection under the row's names, so the rows hold the worst code.
* Every ac solves its own operating point, so both frequencies go in one sweep.
.control
foreach trim 0 32 63
  alterparam code=$trim
  reset

  alter vsrc acmag=1
  alter vdd acmag=0
  ac dec 1 1k 100k
  let source_gain = abs(v(outp) - v(outn))
  let source_1k = source_gain[0]
  let source_100k = source_gain[2]
  set source_1k = "$&source_1k"
  set source_100k = "$&source_100k"

  alter vsrc acmag=0
  alter vdd acmag=1
  ac dec 1 1k 100k
  let supply_gain = abs(v(outp) - v(outn))
  let psrr_1k_db = 20 * log10($source_1k / supply_gain[0])
  let psrr_100k_db = 20 * log10($source_100k / supply_gain[2])
  echo "code $trim"
  print psrr_1k_db psrr_100k_db
end
.endc
