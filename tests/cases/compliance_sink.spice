* A 10 mA sink that loses 1% per volt below 1.5 V, with its gate at 0.8 V.
vvdd VDD 0 1.8
vgate GATE 0 0.8
vout OUT 0 1.5
bsink OUT 0 I = 10m*(1 - 0.01*(1.5 - v(OUT)))
