Nitvox noise: input-referred noise at 1 kHz for codes 0, 32 and 63
.include spice/nitvox_chain.spice
.include bench/chain_fixture.inc
vsrc src 0 dc 0 ac 0
.options gmin=1e-15

* Each code prints noise_1k_uv, so the row holds the worst of the three.
.control
foreach trim 0 32 63
  alterparam code=$trim
  reset
  noise v(outp,outn) vsrc lin 1 1k 1k
  let noise_1k_uv = 1e6 * inoise_spectrum
  echo "code $trim"
  print noise_1k_uv
end
.endc
