* inl_b: the sign swapped against inl_a (test case B), with an offset at zero: ii = 2 uA +
* 23 uA * v - 2 uA * v * (1 - v). Largest deviation 0.5 uA at v = 0.5, 2.0 % of the 25 uA at
* v = 1. Written for the project's measurement tests; no circuit.
VPIX pix 0 0
RPIX pix 0 1k
.control
dc vpix 0 1.0 0.01
let ii = 2u + 23u*v(pix) - 2u*v(pix)*(1-v(pix))
.include ../../benches/inc/inl_measure.inc
print inl fs
.endc
.end
