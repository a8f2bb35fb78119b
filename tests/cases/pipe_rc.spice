* STEP WITH AN OFFSET, AND RC LOAD
vstep step 0 PULSE(0 1 1n 1p 1p 1 2)
voffset in step 0
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
.endc
