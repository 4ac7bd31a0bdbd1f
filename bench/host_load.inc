* next stage, 2 pF a side
cloadp outp 0 2p
cloadn outn 0 2p
