* A plain sink with a node that only a capacitor holds, so no operating point exists.
vbcode BCODE 0 0
vmcode MCODE 0 0
vout OUT 0 1.5
bsink OUT 0 I = 50u*v(BCODE) + 200u*v(MCODE)
cfloat FLOAT 0 1p
