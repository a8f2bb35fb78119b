* The same sink with its mirror gate above the supply, as at a false operating point.
vvdd VDD 0 1.8
vgate GATE 0 2.5
vout OUT 0 1.5
bsink OUT 0 I = 10m
