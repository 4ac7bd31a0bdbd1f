Nitvox psrr: supply ripple against the source at 1 kHz and 100 kHz, codes 0, 32 and 63
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

* Each code prints the rejection under the row's names, so the rows hold the worst code.
.control
foreach trim 0 32 63
  alterparam code=$trim
  reset
  alter vsrc acmag=1
  alter vdd acmag=0
  ac lin 1 1k 1k
  let source_1k = abs(v(outp) - v(outn))
  set source_1k = "$&source_1k"
  ac lin 1 100k 100k
  let source_100k = abs(v(outp) - v(outn))
  set source_100k = "$&source_100k"
  alter vsrc acmag=0
  alter vdd acmag=1
  echo "code $trim"
  ac lin 1 1k 1k
  let psrr_1k_db = 20 * log10($source_1k / abs(v(outp) - v(outn)))
  print psrr_1k_db
  ac lin 1 100k 100k
  let psrr_100k_db = 20 * log10($source_100k / abs(v(outp) - v(outn)))
  print psrr_100k_db
end
.endc
