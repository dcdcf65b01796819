* loop_b: a garbled loop for benches/inc/loop_measure.inc (test case B): the returned signal
* never reaches unity gain, so there is no crossover and the measurement must fail. Written
* for the project's measurement tests; ideal controlled sources, no circuit.
VINJ inn 0 dc 0 ac 1
E1 a 0 inn 0 -0.5
R1 a sense 1k
C1 sense 0 1n
.control
ac dec 50 1 1g
.include ../../benches/inc/loop_measure.inc
print pm ugf
.endc
.end
