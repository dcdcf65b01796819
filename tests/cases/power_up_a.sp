* power_up_a: a power-up record of known figures for benches/inc/power_up_measure.inc (test case
* A). Written for the project's measurement tests; no circuit. VDDH ramps from 1 us to 11 us,
* VDDL from 31 us to 41 us; the figures are read up to 1.041 ms. Known answers: largest tissue
* current 3 uA (cathodic), N gate 0.3 V (nchh), P gate drive 0.7 V (pref), shorting on, double
* layer 5 mV, 100 uA from VDDH with VDDL absent, busy held 501 us from VGOOD's rise at 40 us,
* where VDDL is 1.08 V and VDDH 3.3 V. A 1 V spike on nchh after 1.041 ms must not count.
VHSRC vhs 0 PWL(0 0 1u 0 11u 3.3)
RHS vhs vddh 1m
ILOAD vddh 0 PWL(0 200u 14.9u 200u 15u 100u 31u 100u 31.1u 300u)
VL vddl 0 PWL(0 0 31u 0 41u 1.2)
ITIS 0 tis PWL(0 0 50u 0 51u 2u 52u 0 60u 0 61u -3u 62u 0)
VIT tis 0 0
VE e 0 5m
VREF ref 0 0
VGOOD vgood 0 PWL(0 0 39u 0 41u 1.2)
VBUSY busy 0 PWL(0 1.2 540u 1.2 542u 0)
xdut vddh dut_a
.subckt dut_a vddh
VN1 nchh 0 PWL(0 0 100u 0 101u 0.3 102u 0 1.05m 0 1.06m 1 1.07m 0)
VN2 nrefh 0 PWL(0 0 200u 0 201u 0.2 202u 0)
EP1 pa 0 vddh 0 1
VP1 pchb pa PWL(0 0 300u 0 301u -0.5 302u 0)
EP2 pb 0 vddh 0 1
VP2 prefb pb PWL(0 0 400u 0 401u -0.7 402u 0)
VS shb 0 0
.ends dut_a
.control
tran 0.5u 1.1m
let hfirst = 1
let tramp = 10u
.include ../../benches/inc/power_up_measure.inc
.endc
.end
