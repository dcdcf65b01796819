* array_measure: a row's pixels pulsed together, from a transient already run
* For each pixel k of the list array_pixels it expects i(vit$k) (tissue current, < 0 cathodic),
* v(ch$k), v(ref$k), v(e$k) and i(vap$k) (the pixel's VDDH probe, > 0 drawn); for the row, v(vbp),
* v(vcp), v(vcn), i(vddr) and i(vddlc) (its VDDH and VDDL sources, < 0 drawn); and v(short),
* v(nch), v(pch), v(vddl), v(vddh), v(rsels) and the scalar t_from for pulse_measure.inc, which
* runs once for each pixel on its electrode's vectors and prints its whole set each time.
* Included inside a .control section after the tran. Tested on synthetic records by
* tests/test_measure.py (tests/cases/array_*.sp).
* Between pulses is the 20 us before the residual's time, 480 to 500 us into the shorting.
let cases = 0
let counted = 0
let pixels_ua = 0
let pixel_max_ua = -1e30
let residual_max_mv = 0
foreach k $array_pixels
  let cases = cases + 1

  * clear what the last pixel left, because a failed meas keeps its old value
  unlet vh vdl qc qa vdl_res imbalance_pct residual_mv t_idle t_idle_end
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

    * net charge through the tissue over both phases' windows, in pC
    let imbalance_pct_$k = imbalance_pct
    let residual_mv_$k = residual_mv
    let net_pc_$k = 1e12*(qc + qa)

    * the pixel between pulses
    let t_idle = t_sh_begin + 480u
    let t_idle_end = t_sh_begin + 500u
    meas tran ipix_$k avg i(vap$k) from=$&t_idle to=$&t_idle_end
    let pixel_ua_$k = 1e6*ipix_$k
    let t_pulse = t_c_start
    let t_shorting = t_sh_begin
    print imbalance_pct_$k
    print residual_mv_$k
    print net_pc_$k
    print pixel_ua_$k
  end

  let counted = counted + 1 + 0*(imbalance_pct_$k + residual_mv_$k + net_pc_$k + pixel_ua_$k)
  let pixels_ua = pixels_ua + pixel_ua_$k
  let pixel_max_ua = pixel_max_ua*(pixel_max_ua ge pixel_ua_$k) + pixel_ua_$k*(pixel_ua_$k gt pixel_max_ua)
  let residual_max_mv = residual_max_mv*(residual_max_mv ge residual_mv_$k) + residual_mv_$k*(residual_mv_$k gt residual_max_mv)
end

* the row between pulses, IBIAS included
let t_between = t_shorting + 480u
let t_between_end = t_shorting + 500u
meas tran irow_h avg i(vddr) from=$&t_between to=$&t_between_end
meas tran irow_l avg i(vddlc) from=$&t_between to=$&t_between_end
let row_ua = -1e6*(irow_h + irow_l)

* bias lines: the largest excursion from the level 1 us before the cathodic edge, up to the
* shorting after the anodic phase
let t_ref = t_pulse - 1u
meas tran vbp_ref find v(vbp) at=$&t_ref
meas tran vbp_hi max v(vbp) from=$&t_pulse to=$&t_shorting
meas tran vbp_lo min v(vbp) from=$&t_pulse to=$&t_shorting
let vbp_dev_mv = 1000*max(vbp_hi - vbp_ref, vbp_ref - vbp_lo)
meas tran vcp_ref find v(vcp) at=$&t_ref
meas tran vcp_hi max v(vcp) from=$&t_pulse to=$&t_shorting
meas tran vcp_lo min v(vcp) from=$&t_pulse to=$&t_shorting
let vcp_dev_mv = 1000*max(vcp_hi - vcp_ref, vcp_ref - vcp_lo)
meas tran vcn_ref find v(vcn) at=$&t_ref
meas tran vcn_hi max v(vcn) from=$&t_pulse to=$&t_shorting
meas tran vcn_lo min v(vcn) from=$&t_pulse to=$&t_shorting
let vcn_dev_mv = 1000*max(vcn_hi - vcn_ref, vcn_ref - vcn_lo)

* a pixel whose figures could not be made leaves no figure over the pixels
if counted < cases
  unlet pixels_ua pixel_max_ua residual_max_mv
end
print row_ua
print pixels_ua
print pixel_max_ua
print residual_max_mv
print vbp_dev_mv vcp_dev_mv vcn_dev_mv
