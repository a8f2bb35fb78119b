* The same sink with its OUT source missing, so the sweeps cannot run.
vbcode BCODE 0 0
vmcode MCODE 0 0
bsink OUT 0 I = 50u*v(BCODE) + 200u*v(MCODE)
rout OUT 0 100
