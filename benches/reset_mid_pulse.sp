* reset_mid_pulse: reset for 2 us in the middle of the cathodic phase, then a START 100 us later
* restart_ignored is 1 when NCH stays low from 1 us to 400 us after reset. The delays run from
* RST_N's fall to the switch gates' half swing: N_CH's gate falling, P_REF's rising, SHB falling.
.param rsel=1 slope=0 start2=677u trsel2=1 rsel2=1 treset2=577u
.include inc/channel_tb.inc
.save v(xdut.nchh) v(xdut.prefb) v(xdut.shb)
.control
tran 0.2u 1.2m
let vh = v(vddl)[length(v(vddl))-1]/2
meas tran t_rst when v(rst_n)=$&vh fall=1 td=500u
meas tran t_rel when v(rst_n)=$&vh rise=1 td=500u
let vhg = v(vddh)[length(v(vddh))-1]/2
meas tran t_off when v(xdut.nchh)=$&vhg fall=1 td=500u
meas tran t_poff when v(xdut.prefb)=$&vhg rise=1 td=500u
meas tran t_sh when v(xdut.shb)=$&vhg fall=1 td=500u
meas tran t_busy when v(busy)=$&vh fall=1 td=$&t_rel
let t_500 = t_rst + 500u
let t_win = t_rst + 400u
let t_w0 = t_rst + 1u
let vdl = v(e) - v(ref)
meas tran vdl_rst find vdl at=$&t_rst
meas tran vdl_500 find vdl at=$&t_500
meas tran nch_max max v(nch) from=$&t_w0 to=$&t_win
let off_delay_ns = (t_off - t_rst)*1e9
let p_off_delay_ns = (t_poff - t_rst)*1e9
let short_delay_ns = (t_sh - t_rst)*1e9
let vdl_at_reset_mv = 1000*vdl_rst
let vdl_500us_mv = 1000*vdl_500
let busy_hold_us = (t_busy - t_rel)*1e6
let restart_ignored = nch_max lt vh
print off_delay_ns p_off_delay_ns short_delay_ns vdl_at_reset_mv vdl_500us_mv busy_hold_us restart_ignored
.endc
