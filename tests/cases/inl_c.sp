* inl_c: a garbled input for benches/inc/inl_measure.inc (test case C): the sweep never ran, so
* there is no current vector. The measurement must fail. Written for the project's measurement
* tests; no circuit.
VPIX pix 0 0
RPIX pix 0 1k
.control
op
.include ../../benches/inc/inl_measure.inc
print inl fs
.endc
.end
