* wake_b: woken pulses of known deficit and held VIN for benches/inc/wake_measure.inc (test
* case B). Written for the project's measurement tests; no circuit. Case x1: the woken current
* starts 0.2 us after the awake one's 100 uA (20 pC lost, margin 0.4); case x2: the woken current
* ramps to the awake one's 100 nA over 5 us (0.25 pC lost, against the 0.5 pC floor: margin 0.5).
* The pins draw 0.1 and -0.3 pC between WAKE (1.5 us) and HOLD (4 us), and x1 another 0.2 pC
* after HOLD. The switch steps VIN by +0.3 and -0.2 mV; from 4.1 us to the end of the anodic
* phase (25 us) VIN moves up 0.4 and down 0.35 mV (x1) and down 0.7 mV (x2), and x2 moves 3 mV
* before HOLD and x1 5 mV after 25 us.
* As case A, the cases listed in the other order.
ITWX1 0 nw1 PWL(0 0 7.2u 0 7.201u -100u 30u -100u)
VITWX1 nw1 0 0
ITAX1 0 na1 PWL(0 0 7u 0 7.001u -100u 30u -100u)
VITAX1 na1 0 0
ITWX2 0 nw2 PWL(0 0 7u 0 12u -100n 30u -100n)
VITWX2 nw2 0 0
ITAX2 0 na2 PWL(0 0 7u 0 7.001u -100n 30u -100n)
VITAX2 na2 0 0
IPX1 0 np1 PWL(0 0 2u 0 2.001u 100n 3u 100n 3.001u 0 5u 0 5.001u 200n 6u 200n 6.001u 0 30u 0)
VPINWX1 np1 0 0
IPX2 0 np2 PWL(0 0 2u 0 2.001u -300n 3u -300n 3.001u 0 30u 0)
VPINWX2 np2 0 0
VVWX1 vinwx1 0 PWL(0 0.5 4.02u 0.5 4.05u 0.5003 10u 0.5003 11u 0.5007 12u 0.5003 14u 0.5003 15u 0.49995 16u 0.5003 26u 0.5003 26.5u 0.5053 30u 0.5053)
VVAX1 vinax1 0 PWL(0 0.5002 10u 0.5002 11u 0.5003 12u 0.5002 30u 0.5002)
VVWX2 vinwx2 0 PWL(0 1.0 2u 1.0 2.5u 1.003 3u 1.0 4.02u 1.0 4.05u 0.9998 14u 0.9998 15u 0.9991 16u 0.9998 30u 0.9998)
VVAX2 vinax2 0 PWL(0 0.9995 30u 0.9995)
VL vl 0 PWL(0 0 1u 0 1.001u 1.2 6.999u 1.2 7u 0 30u 0)
RL vl 0 1k
.control
tran 1n 30u
let t_w = 1.5u
let t_h = 4u
let t_a = 25u
meas tran t_c when v(vl)=0.6 fall=1
set wake_cases = ( x2 x1 )
.include ../../benches/inc/wake_measure.inc
.endc
.end
