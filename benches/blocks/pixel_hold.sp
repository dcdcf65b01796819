* pixel_hold: the wake benches' sample switch and hold alone, with no channel on VIN
* HOLD rises at 19 us and the held VIN is read from 19.1 us to 231 us, the wake benches' window
* from the sampling instant to the end of the anodic phase. Figures in mV: the step over the first
* 100 ns (the switch's own charge) and the move over the window (its leakage), at VIN of code 1
* and full scale.
.include ../inc/pixel_hold.inc
.param vddl=1.2

Vvddl vddl 0 {vddl}

* hold line, as the wake benches drive it
VHOLD lhold 0 PWL(0 0 19u 0 19.005u {vddl})
RHOLD lhold bhold 1k
XBHOLD hold bhold vddl 0 sg13g2_buf_2

* code 1 and full scale, each with the channel's VIN wire
VP1 p1 0 0.0039216
xh1 vddl 0 p1 hold vin1 pixel_hold
CW1 vin1 0 0.2p
VP5 p5 0 1.0
xh5 vddl 0 p5 hold vin5 pixel_hold
CW5 vin5 0 0.2p

.save v(vin1) v(vin5) v(hold)
.tran 0.1u 232u

.meas tran vh1 find v(vin1) at=18.9u
.meas tran vs1 find v(vin1) at=19.1u
.meas tran ve1 find v(vin1) at=231u
.meas tran vh5 find v(vin5) at=18.9u
.meas tran vs5 find v(vin5) at=19.1u
.meas tran ve5 find v(vin5) at=231u
.meas tran inject1_mv param='1000*(vs1-vh1)'
.meas tran inject5_mv param='1000*(vs5-vh5)'
.meas tran droop1_mv param='1000*(ve1-vs1)'
.meas tran droop5_mv param='1000*(ve5-vs5)'

.end
