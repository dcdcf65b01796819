* inl_a: a DC sweep of known INL for benches/inc/inl_measure.inc (test case A). Written for the
* project's measurement tests; no circuit. ii = 100 uA * v + 4 uA * v * (1 - v): the largest
* deviation from the end-point line is 1 uA at v = 0.5, 1.0 % of the 100 uA at v = 1.
VPIX pix 0 0
RPIX pix 0 1k
.control
dc vpix 0 1.0 0.01
let ii = 100u*v(pix) + 4u*v(pix)*(1-v(pix))
.include ../../benches/inc/inl_measure.inc
print inl fs
.endc
.end
