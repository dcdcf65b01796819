* loop_c: a loop whose fed-back node is missing, for benches/inc/loop_measure.inc (test case C)
* Written for the project's measurement tests, from ideal controlled sources. The deck asks for the
* inner node of an instance that is not there, as when an extracted netlist renames a net, and
* the measurement must fail.
VSRC vin 0 dc 0 ac 1
E1 a 0 vin sense 1e4
R1 a sense 1k
C1 sense 0 1n

.control
ac dec 50 1 1g
let applied = v(vin)
let returned = v(xpix.sense)
.include ../../benches/inc/loop_measure.inc
print pm ugf
.endc
.end
