* A sink with a known transfer: 50 uA bias steps with a +0.3 LSB jump at the carry, 200 uA
* modulation steps with a -0.4 LSB jump there, and 2% less current per volt below 1.5 V.
vbcode BCODE 0 0
vmcode MCODE 0 0
vout OUT 0 1.5
bsink OUT 0 I = (50u*(v(BCODE) + 0.3*(v(BCODE) > 31.5)) + 200u*(v(MCODE) - 0.4*(v(MCODE) > 31.5)))*(1 - 0.02*(1.5 - v(OUT)))
