* One volt a code step on CODE, decoded bit by bit, so one DC sweep walks every code. Each bit
* reaches its pin through 1 kohm, as from a register.
.func bit(code, k) {floor(code/pow(2, k) + 1e-3) - 2*floor(code/pow(2, k + 1) + 1e-3)}

.subckt code_bits VDD CODE B0 B1 B2 B3 B4 B5
bb0 N0 0 V = v(VDD)*bit(v(CODE), 0)
bb1 N1 0 V = v(VDD)*bit(v(CODE), 1)
bb2 N2 0 V = v(VDD)*bit(v(CODE), 2)
bb3 N3 0 V = v(VDD)*bit(v(CODE), 3)
bb4 N4 0 V = v(VDD)*bit(v(CODE), 4)
bb5 N5 0 V = v(VDD)*bit(v(CODE), 5)
r0 N0 B0 1k
r1 N1 B1 1k
r2 N2 B2 1k
r3 N3 B3 1k
r4 N4 B4 1k
r5 N5 B5 1k
.ends code_bits
