* loop_a: a closed loop of known margin for benches/inc/loop_measure.inc (test case A)
* Written for the project's measurement tests, from ideal controlled sources. The amplifier gives
* 1e4 / ((1 + s/(2 pi 100 Hz)) (1 + s/(2 pi 1 MHz))) on vin - sense and all of sense is fed
* back: unity gain near 0.786 MHz, phase margin 180 - 90 - atan(0.786) = 51.8 deg (the test
* solves it exactly).
* The signal reaches vin through 100k and 1p, a pole at 1.6 MHz, to show that the answer reads
* the amplifier's input and not the source.

* source
VSRC src 0 dc 0 ac 1
RSRC src vin 100k
CSRC vin 0 1p

* amplifier of two poles, unity feedback
E1 a 0 vin sense 1e4
R1 a b 1k
C1 b 0 1.5915494u
E2 c 0 b 0 1
R2 c sense 1k
C2 sense 0 159.15494p

.control
ac dec 50 1 1g
let applied = v(vin)
let returned = v(sense)
.include ../../benches/inc/loop_measure.inc
print pm ugf
.endc
.end
