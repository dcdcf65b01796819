* copy_b: case A with the two currents swapped, for benches/inc/copy_measure.inc (test case B):
* the sink now copies short, so every copy error is negative. Written for the project's
* measurement tests; no circuit. ii = 100 uA * v and iset = ii * (1 + 0.01 * (1 - v)) + 20 nA.
VPIX pix 0 0
RPIX pix 0 1k
.control
dc vpix 0 1.0 0.01
let ii = 100u*v(pix)
let iset = ii*(1 + 0.01*(1 - v(pix))) + 20n
.include ../../benches/inc/copy_measure.inc
print copy2 copy10 copy100 izero
.endc
.end
