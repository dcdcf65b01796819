* copy_c: a garbled input for benches/inc/copy_measure.inc (test case C): an operating point
* instead of a sweep, so there is nothing to find the 2 % and 10 % points in. The measurement
* must fail. Written for the project's measurement tests; no circuit.
VPIX pix 0 0.5
RPIX pix 0 1k
.control
op
let iset = 100u*v(pix)
let ii = iset
.include ../../benches/inc/copy_measure.inc
print copy2 copy10 copy100 izero
.endc
.end
