* copy_a: a DC sweep of known copy error for benches/inc/copy_measure.inc (test case A). Written
* for the project's measurement tests; no circuit. iset = 100 uA * v and ii = iset * (1 + 0.01 *
* (1 - v)) + 20 nA: the copy error is 1.98 % at v = 0.02 (0.98 % from the gain, 1 % from the
* 20 nA), 1.1 % at 0.1 and 0.02 % at 1.0; the current at v = 0 is 20 nA.
VPIX pix 0 0
RPIX pix 0 1k
.control
dc vpix 0 1.0 0.01
let iset = 100u*v(pix)
let ii = iset*(1 + 0.01*(1 - v(pix))) + 20n
.include ../../benches/inc/copy_measure.inc
print copy2 copy10 copy100 izero
.endc
.end
