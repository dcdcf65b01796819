* loop_a: a loop of known margin for benches/inc/loop_measure.inc (test case A). Written for the
* project's measurement tests; ideal controlled sources, no circuit. v(sense)/v(inn) =
* -1e4 / ((1 + s/(2 pi 100 Hz)) (1 + s/(2 pi 1 MHz))): unity gain near 0.786 MHz, phase margin
* 180 - 90 - atan(0.786) = 51.8 deg (the test solves it exactly).
VINJ inn 0 dc 0 ac 1
E1 a 0 inn 0 -1e4
R1 a b 1k
C1 b 0 1.5915494u
E2 c 0 b 0 1
R2 c sense 1k
C2 sense 0 159.15494p
.control
ac dec 50 1 1g
.include ../../benches/inc/loop_measure.inc
print pm ugf
.endc
.end
