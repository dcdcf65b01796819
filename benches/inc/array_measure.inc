* array_measure: a row's pixels pulsed together, from a transient already run
* For each pixel k of the list array_pixels it expects i(vit$k) (tissue current, < 0 cathodic),
* v(ch$k), v(ref$k), v(e$k) and i(vap$k) (the pixel's VDDH probe, > 0 drawn); for the row, v(vbp),
* v(vcp), v(vcn), v(vbps), v(vns), v(wake), i(vddr) and i(vddlc) (its VDDH and VDDL sources, < 0
* drawn); and v(short), v(nch), v(pch), v(vddl), v(vddh), v(rsels) and the scalar t_from for
* pulse_measure.inc, which runs once for each pixel on its electrode's vectors and prints its
* whole set each time. Included inside a .control section after the tran. Tested on synthetic
* records by tests/test_measure.py (tests/cases/array_*.sp).

* landmarks from the logic alone, so that a garbled pixel cannot move them
let half = v(vddl)[length(v(vddl))-1]/2
meas tran t_wake when v(wake)=$&half rise=1 td=$&t_from
meas tran t_cathodic when v(nch)=$&half rise=1 td=$&t_from
meas tran t_anodic_end when v(pch)=$&half fall=1 td=$&t_from
meas tran t_shorting when v(short)=$&half rise=1 td=$&t_anodic_end

* whole pixels
* Between pulses is the 20 us before the residual's time, 480 to 500 us into the shorting.
let cases = 0
let counted = 0
let pixels_ua = 0
let pixel_max_ua = -1e30
let residual_max_mv = 0
let rise_max_us = 0
foreach k $array_pixels
  let cases = cases + 1

  * clear what the last pixel left, because a failed meas keeps its old value
  unlet vh vdl qc qa vdl_res imbalance_pct residual_mv rise_us t_idle t_idle_end
  unlet t_sh_end t_c_start t_c_end t_a_start t_a_end t_sh_begin t_gap_mid t_res

  * a pixel whose record lacks a vector is left out: unlet e removes ngspice's constant e, not the
  * alias, so a missing v(e$k) would leave the last pixel's in place
  let present = 0
  let present = 1 + 0*(v(ch$k)[0] + v(ref$k)[0] + v(e$k)[0] + i(vit$k)[0] + i(vap$k)[0])
  if present

    * this pixel's electrode under the names pulse_measure.inc reads
    let ch = v(ch$k)
    let ref = v(ref$k)
    let e = v(e$k)
    let vit#branch = i(vit$k)
    let vddh#branch = -i(vap$k)
.include pulse_measure.inc

    let imbalance_pct_$k = imbalance_pct
    let residual_mv_$k = residual_mv
    let rise_us_$k = rise_us
    let net_pc_$k = 1e12*(qc + qa)

    * the pixel between pulses
    let t_idle = t_sh_begin + 480u
    let t_idle_end = t_sh_begin + 500u
    meas tran ipix_$k avg i(vap$k) from=$&t_idle to=$&t_idle_end
    let pixel_ua_$k = 1e6*ipix_$k
    print imbalance_pct_$k
    print residual_mv_$k
    print rise_us_$k
    print net_pc_$k
    print pixel_ua_$k
  end

  let counted = counted + 1 + 0*(imbalance_pct_$k + residual_mv_$k + rise_us_$k + net_pc_$k + pixel_ua_$k)
  let pixels_ua = pixels_ua + pixel_ua_$k
  let pixel_max_ua = pixel_max_ua*(pixel_max_ua ge pixel_ua_$k) + pixel_ua_$k*(pixel_ua_$k gt pixel_max_ua)
  let residual_max_mv = residual_max_mv*(residual_max_mv ge residual_mv_$k) + residual_mv_$k*(residual_mv_$k gt residual_max_mv)
  let rise_max_us = rise_max_us*(rise_max_us ge rise_us_$k) + rise_us_$k*(rise_us_$k gt rise_max_us)
end

* a pixel whose figures could not be made leaves no figure over the pixels
if counted < cases
  unlet pixels_ua pixel_max_ua residual_max_mv rise_max_us
end

* the row between pulses, IBIAS included
let t_between = t_shorting + 480u
let t_between_end = t_shorting + 500u
meas tran irow_h avg i(vddr) from=$&t_between to=$&t_between_end
meas tran irow_l avg i(vddlc) from=$&t_between to=$&t_between_end
let row_ua = -1e6*(irow_h + irow_l)

* bias lines
* Each line's largest distance from its level 1 us before WAKE, from WAKE to 30 us into the
* shorting after the anodic phase, and its time after WAKE. The samples are the simulator's own.
let t_level = t_wake - 1u
let t_window_end = t_shorting + 30u
let tt = time
let window = (tt ge t_wake) * (tt le t_window_end)

unlet level distance
meas tran level find v(vbp) at=$&t_level
let distance = window*abs(v(vbp) - level)
let vbp_dev_mv = 1000*vecmax(distance)
let vbp_dev_us = 1e6*(vecmax(window*(distance ge vecmax(distance))*tt) - t_wake)

unlet level distance
meas tran level find v(vcp) at=$&t_level
let distance = window*abs(v(vcp) - level)
let vcp_dev_mv = 1000*vecmax(distance)
let vcp_dev_us = 1e6*(vecmax(window*(distance ge vecmax(distance))*tt) - t_wake)

unlet level distance
meas tran level find v(vcn) at=$&t_level
let distance = window*abs(v(vcn) - level)
let vcn_dev_mv = 1000*vecmax(distance)
let vcn_dev_us = 1e6*(vecmax(window*(distance ge vecmax(distance))*tt) - t_wake)

unlet level distance
meas tran level find v(vbps) at=$&t_level
let distance = window*abs(v(vbps) - level)
let vbps_dev_mv = 1000*vecmax(distance)
let vbps_dev_us = 1e6*(vecmax(window*(distance ge vecmax(distance))*tt) - t_wake)

unlet level distance
meas tran level find v(vns) at=$&t_level
let distance = window*abs(v(vns) - level)
let vns_dev_mv = 1000*vecmax(distance)
let vns_dev_us = 1e6*(vecmax(window*(distance ge vecmax(distance))*tt) - t_wake)

let cathodic_us = 1e6*(t_cathodic - t_wake)
let shorting_us = 1e6*(t_shorting - t_wake)
print row_ua
print pixels_ua
print pixel_max_ua
print residual_max_mv
print rise_max_us
print cathodic_us
print shorting_us
print vbp_dev_mv
print vbp_dev_us
print vcp_dev_mv
print vcp_dev_us
print vcn_dev_mv
print vcn_dev_us
print vbps_dev_mv
print vbps_dev_us
print vns_dev_mv
print vns_dev_us
