* loop_b: a garbled loop for benches/inc/loop_measure.inc (test case B)
* Written for the project's measurement tests, from ideal controlled sources. The loop gain never
* reaches 1, so there is no crossover and the measurement must fail.
VSRC vin 0 dc 0 ac 1
E1 a 0 vin sense 0.5
R1 a sense 1k
C1 sense 0 1n

.control
ac dec 50 1 1g
let applied = v(vin)
let returned = v(sense)
.include ../../benches/inc/loop_measure.inc
print pm ugf
.endc
.end
