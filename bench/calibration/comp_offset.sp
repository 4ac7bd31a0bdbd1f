Nitvox comparator offset: trip point of nitvox_comp behind its strobe shifter, by bisection over single strobes

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* one strobe from the SAR's 1.2 V domain, 5 ns edges through 50 Ohm, rising at 20 ns
vstrobe strobe_drive 0 pulse(0 {vddl} 20n 5n 5n 1u 2u)
rstrobe strobe_drive strobe 50

* inputs at VCM with a differential step set by the search. The filter buffers drive them
* through about 1 kOhm into the 2 pF of the next stage.
vcm cm 0 1.2
vdiffp inp_drive cm dc 0
vdiffn cm inn_drive dc 0
rinp inp_drive inp 1k
rinn inn_drive inn 1k
cloadp inp 0 2p
cloadn inn 0 2p

* strobe up, comparator and decision down, wired as in nitvox_top
xlss vddl vdd 0 strobe strobeh strobehn nitvox_lsup
xcomp vdd 0 inp inn strobeh q qn nitvox_comp
xlsd vddl 0 qn decision nitvox_lsdn
cwire_strobeh strobeh 0 50f
cwire_decision decision 0 20f

* Every trial starts with the decision held low, so only a positive one flips the latch.
* Held high, the trip point reads about 0.3 mV higher, from the NOR latch's load on the
* regenerative nodes.
.ic v(q)=0 v(qn)={vdd}

.control
save v(q) v(qn) v(vdd)

* ends of the search, +/-32 mV
set low = -0.032
set high = 0.032

* A trial is one strobe from a reset comparator, read 100 ns after the strobe rose. Q high
* means the comparator took INP - INN as positive.
let half = $low / 2
alter vdiffp dc = $&half
alter vdiffn dc = $&half
tran 0.05n 120n 0 0.05n
let last = length(v(q)) - 1
let low_wrong = v(q)[last] gt v(vdd)[0] / 2
set low_wrong = "$&low_wrong"

let half = $high / 2
alter vdiffp dc = $&half
alter vdiffn dc = $&half
tran 0.05n 120n 0 0.05n
let last = length(v(q)) - 1
let high_wrong = v(q)[last] lt v(vdd)[0] / 2
set high_wrong = "$&high_wrong"

* ten halvings leave 64 mV / 1024 = 0.0625 mV between the ends
repeat 10
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  let half = $trial / 2
  alter vdiffp dc = $&half
  alter vdiffn dc = $&half
  tran 0.05n 120n 0 0.05n
  let last = length(v(q)) - 1
  let decided = (v(q)[last] gt v(vdd)[0] * 0.9) or (v(qn)[last] gt v(vdd)[0] * 0.9)
  if decided eq 0
    echo "undecided at $trial V"
  end
  if v(q)[last] gt v(vdd)[0] / 2
    set high = "$trial"
  else
    set low = "$trial"
  end
end

* trip point, the differential input at which the decision changes
let comparator_mv = 1000 * ($low + $high) / 2
let comparator_out_of_range = $low_wrong + $high_wrong
print comparator_mv comparator_out_of_range
.endc
