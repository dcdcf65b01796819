* pulse_measure: the pulse figures of the specification (section 3) and the design review's
* diagnostics, from the waveforms of a transient already run. Expects the vectors v(short),
* v(nch), v(pch) (logic at the level shifters' inputs), i(vit) (tissue current, < 0 cathodic),
* v(e) and v(ref) (across the double layer), v(ch), v(vddl), v(vddh), v(rsels) and i(vddh), and the
* scalar t_from: the pulse measured is the first whose shorting ends after t_from.
* Included inside a .control section, after the tran; the supplies are read at its end. Tested on synthetic waveforms of known
* figures by tests/test_measure.py (tests/cases/pulse_*.sp).
let vh = v(vddl)[length(v(vddl))-1]/2
let vhh = v(vddh)[length(v(vddh))-1]
* logic edges at the level shifters' inputs (50% of VDDL)
meas tran t_sh_end when v(short)=$&vh fall=1 td=$&t_from
meas tran t_c_start when v(nch)=$&vh rise=1 td=$&t_from
meas tran t_c_end when v(nch)=$&vh fall=1 td=$&t_from
meas tran t_a_start when v(pch)=$&vh rise=1 td=$&t_from
meas tran t_a_end when v(pch)=$&vh fall=1 td=$&t_from
meas tran t_sh_begin when v(short)=$&vh rise=1 td=$&t_a_end
let t_gap_mid = (t_c_end + t_a_start)/2
let t_c50 = t_c_start + 50u
let t_a50 = t_a_start + 50u
let t_c10 = t_c_start + 10u
let t_a10 = t_a_start + 10u
let t_c99 = t_c_end - 1u
let t_a99 = t_a_end - 1u
let t_res = t_sh_begin + 500u
let t_sh2 = t_sh_begin + 2u
* phase charges: the tissue current over the specification's windows
* meas keeps about seven significant digits, so the imbalance resolves about 1e-5 %
meas tran qc integ i(vit) from=$&t_sh_end to=$&t_gap_mid
meas tran qa integ i(vit) from=$&t_gap_mid to=$&t_sh_begin
let q_cath_nc = abs(qc)*1e9
let q_anod_nc = abs(qa)*1e9
let imbalance_pct = 100*abs(qc+qa)/abs(qc)
* currents 10 us and 50 us into each phase and 1 us before its end
meas tran i50c find i(vit) at=$&t_c50
meas tran i50a find i(vit) at=$&t_a50
meas tran i10c find i(vit) at=$&t_c10
meas tran i10a find i(vit) at=$&t_a10
meas tran i99c find i(vit) at=$&t_c99
meas tran i99a find i(vit) at=$&t_a99
let droop_c = 100*abs(i10c-i99c)/abs(i10c)
let droop_a = 100*abs(i10a-i99a)/abs(i10a)
let droop_pct = max(droop_c, droop_a)
* residual double-layer voltage 500 us after shorting begins
let vdl = v(e) - v(ref)
meas tran vdl_res find vdl at=$&t_res
let residual_mv = 1000*abs(vdl_res)
* phase widths from the 50% crossings of the tissue current
let hc = i50c/2
let ha = i50a/2
meas tran tc1 when i(vit)=$&hc fall=1 td=$&t_sh_end
meas tran tc2 when i(vit)=$&hc rise=1 td=$&tc1
meas tran ta1 when i(vit)=$&ha rise=1 td=$&t_gap_mid
meas tran ta2 when i(vit)=$&ha fall=1 td=$&ta1
let cath_us = (tc2-tc1)*1e6
let gap_us = (ta1-tc2)*1e6
let anod_us = (ta2-ta1)*1e6
let sh_delay_us = (t_sh_begin-ta2)*1e6
* shorting holds CH and REF at VDDH 2 us after it begins
meas tran vch2 find v(ch) at=$&t_sh2
meas tran vref2 find v(ref) at=$&t_sh2
let short_dev_mv = 1000*max(abs(vhh-vch2), abs(vhh-vref2))
* rise: from the logic edge to the time after which the tissue current stays within 10% of its
* value 50 us into the phase (the last sample outside that band), the slower phase
let tt = time
let it = i(vit)
let outc = (abs(it-i50c) gt 0.1*abs(i50c)) * (tt ge t_c_start) * (tt le t_c50)
let outa = (abs(it-i50a) gt 0.1*abs(i50a)) * (tt ge t_a_start) * (tt le t_a50)
let rise_c = (max(vecmax(outc*tt), t_c_start) - t_c_start)*1e6
let rise_a = (max(vecmax(outa*tt), t_a_start) - t_a_start)*1e6
let rise_us = max(rise_c, rise_a)
* the sink's own rise: the same definition on the switch current, that is the tissue current
* less the displacement current of the 1 pF wiring on the switched electrode node
let isw = it - 1p*deriv(v(ch)) + 1p*deriv(v(ref))
let outsc = (abs(isw-i50c) gt 0.1*abs(i50c)) * (tt ge t_c_start) * (tt le t_c50)
let outsa = (abs(isw-i50a) gt 0.1*abs(i50a)) * (tt ge t_a_start) * (tt le t_a50)
let sink_rise_us = max(max(vecmax(outsc*tt), t_c_start) - t_c_start, max(vecmax(outsa*tt), t_a_start) - t_a_start)*1e6
* edge charge: the charge of the first 5 us of each phase beyond its settled current, in pC
let t_c5 = t_c_start + 5u
let t_a5 = t_a_start + 5u
meas tran qec integ i(vit) from=$&t_c_start to=$&t_c5
meas tran qea integ i(vit) from=$&t_a_start to=$&t_a5
let edge_cath_pc = 1e12*(i50c*5u - qec)
let edge_anod_pc = 1e12*(qea - i50a*5u)
let edge_diff_pc = edge_cath_pc - edge_anod_pc
* peak vddh current
let isup = -i(vddh)
let win = (tt ge t_sh_end-2u) * (tt le t_sh2)
let ipeak_ua = vecmax(isup*win)*1e6
* function: cathodic first, 100 +- 1 us phases, 10 +- 1 us gap, shorting within 2 us of the
* anodic phase's end and holding CH and REF within 10 mV of VDDH 2 us later, and both phase
* charges within 15% of the nominal charge
let okc = (i50c lt 0) * (abs(cath_us-100) le 1) * (abs(anod_us-100) le 1) * (abs(gap_us-10) le 1)
let oks = (sh_delay_us ge 0) * (sh_delay_us le 2) * (short_dev_mv le 10)
* nominal phase charge: 100 us at full scale, 10 nC on the 100 uA range, 2.5 nC on the 25 uA range
meas tran rsel_at find v(rsels) at=$&t_c_start
let qnom = (rsel_at gt vh)*7.5n + 2.5n
let okq = (abs(abs(qc)/qnom-1) le 0.15) * (abs(abs(qa)/qnom-1) le 0.15)
let function_ok = okc * oks * okq
print imbalance_pct residual_mv droop_pct rise_us q_cath_nc q_anod_nc function_ok cath_us gap_us anod_us
print sh_delay_us short_dev_mv sink_rise_us edge_cath_pc edge_anod_pc edge_diff_pc ipeak_ua rise_c rise_a droop_c droop_a
