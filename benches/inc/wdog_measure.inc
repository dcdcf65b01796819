* wdog_measure: trip and release of the clock watchdog, inside .control after the tran
* Expects v(clk) (the watchdog's clock pin), v(okb) (its receiver's output), v(vddl), v(xw.ta)
* (timer A, rising from VSS as it runs), v(xw.tb) (timer B, falling from VDDL as it runs) and
* i(vdl) (the watchdog's own supply). The clock runs from the start and stops three times, once
* high, once low and once between the rails, in any order, each time for longer than a trip.
* Tested on synthetic records by tests/test_measure.py (tests/cases/wdog_*.sp).
let vh = v(vddl)[0]/2
let vq = v(vddl)[0]/4
let v3q = 3*v(vddl)[0]/4
let vdd1 = v(vddl)[0]

* CLKOK edges: the first release ends the operating point's tripped state
meas tran t_rel0 when v(okb)=$&vh rise=1
meas tran t_trip1 when v(okb)=$&vh fall=1 td=$&t_rel0
meas tran t_rel1 when v(okb)=$&vh rise=1 td=$&t_trip1
meas tran t_trip2 when v(okb)=$&vh fall=1 td=$&t_rel1
meas tran t_rel2 when v(okb)=$&vh rise=1 td=$&t_trip2
meas tran t_trip3 when v(okb)=$&vh fall=1 td=$&t_rel2
meas tran t_rel3 when v(okb)=$&vh rise=1 td=$&t_trip3

* the level each stop held, high above 3/4 of VDDL, low below 1/4, mid between
meas tran clk1 find v(clk) at=$&t_trip1
meas tran clk2 find v(clk) at=$&t_trip2
meas tran clk3 find v(clk) at=$&t_trip3
let high1 = clk1 gt v3q
let high2 = clk2 gt v3q
let high3 = clk3 gt v3q
let low1 = clk1 lt vq
let low2 = clk2 lt vq
let low3 = clk3 lt vq
let mid1 = 1 - high1 - low1
let mid2 = 1 - high2 - low2
let mid3 = 1 - high3 - low3

* last clock edge before each trip and first one after it: at VDDL/2 for a stop at a rail; for a
* stop between the rails, which VDDL/2 cannot mark, the last crossing of 1/4 or 3/4 of VDDL before
* the trip and the first after it
meas tran th1 when v(clk)=$&vh cross=last from=0 to=$&t_trip1
meas tran tq1 when v(clk)=$&vq cross=last from=0 to=$&t_trip1
meas tran t3q1 when v(clk)=$&v3q cross=last from=0 to=$&t_trip1
meas tran fh1 when v(clk)=$&vh cross=1 td=$&t_trip1
meas tran fq1 when v(clk)=$&vq cross=1 td=$&t_trip1
meas tran f3q1 when v(clk)=$&v3q cross=1 td=$&t_trip1
meas tran th2 when v(clk)=$&vh cross=last from=$&t_rel1 to=$&t_trip2
meas tran tq2 when v(clk)=$&vq cross=last from=$&t_rel1 to=$&t_trip2
meas tran t3q2 when v(clk)=$&v3q cross=last from=$&t_rel1 to=$&t_trip2
meas tran fh2 when v(clk)=$&vh cross=1 td=$&t_trip2
meas tran fq2 when v(clk)=$&vq cross=1 td=$&t_trip2
meas tran f3q2 when v(clk)=$&v3q cross=1 td=$&t_trip2
meas tran th3 when v(clk)=$&vh cross=last from=$&t_rel2 to=$&t_trip3
meas tran tq3 when v(clk)=$&vq cross=last from=$&t_rel2 to=$&t_trip3
meas tran t3q3 when v(clk)=$&v3q cross=last from=$&t_rel2 to=$&t_trip3
meas tran fh3 when v(clk)=$&vh cross=1 td=$&t_trip3
meas tran fq3 when v(clk)=$&vq cross=1 td=$&t_trip3
meas tran f3q3 when v(clk)=$&v3q cross=1 td=$&t_trip3
let t_last1 = mid1*max(tq1, t3q1) + (1 - mid1)*th1
let t_last2 = mid2*max(tq2, t3q2) + (1 - mid2)*th2
let t_last3 = mid3*max(tq3, t3q3) + (1 - mid3)*th3
let t_first1 = mid1*min(fq1, f3q1) + (1 - mid1)*fh1
let t_first2 = mid2*min(fq2, f3q2) + (1 - mid2)*fh2
let t_first3 = mid3*min(fq3, f3q3) + (1 - mid3)*fh3

* how far the timer that runs furthest has run, in % of VDDL; at each trip this is the trip level
let trun = 100*max(v(xw.ta), vdd1 - v(xw.tb))/vdd1
meas tran lvl1 find trun at=$&t_trip1
meas tran lvl2 find trun at=$&t_trip2
meas tran lvl3 find trun at=$&t_trip3

* supply current while the clock runs, and stopped after each trip
let t_a0 = t_rel0 + 1u
let t_a1 = t_last1 - 1u
let t_s10 = t_trip1 + 2u
let t_s11 = t_first1 - 1u
let t_s20 = t_trip2 + 2u
let t_s21 = t_first2 - 1u
let t_s30 = t_trip3 + 2u
let t_s31 = t_first3 - 1u
meas tran i_run avg i(vdl) from=$&t_a0 to=$&t_a1
meas tran i_stop1 avg i(vdl) from=$&t_s10 to=$&t_s11
meas tran i_stop2 avg i(vdl) from=$&t_s20 to=$&t_s21
meas tran i_stop3 avg i(vdl) from=$&t_s30 to=$&t_s31

* one stop at each level, or no figure
if ((high1 + high2 + high3) eq 1) and ((low1 + low2 + low3) eq 1) and ((mid1 + mid2 + mid3) eq 1)
  let trip_high_us = 1e6*(high1*(t_trip1 - t_last1) + high2*(t_trip2 - t_last2) + high3*(t_trip3 - t_last3))
  let trip_low_us = 1e6*(low1*(t_trip1 - t_last1) + low2*(t_trip2 - t_last2) + low3*(t_trip3 - t_last3))
  let trip_mid_us = 1e6*(mid1*(t_trip1 - t_last1) + mid2*(t_trip2 - t_last2) + mid3*(t_trip3 - t_last3))
  let release_high_ns = 1e9*(high1*(t_rel1 - t_first1) + high2*(t_rel2 - t_first2) + high3*(t_rel3 - t_first3))
  let release_low_ns = 1e9*(low1*(t_rel1 - t_first1) + low2*(t_rel2 - t_first2) + low3*(t_rel3 - t_first3))
  let trip_level_high_pct = high1*lvl1 + high2*lvl2 + high3*lvl3
  let trip_level_low_pct = low1*lvl1 + low2*lvl2 + low3*lvl3
  let trip_level_mid_pct = mid1*lvl1 + mid2*lvl2 + mid3*lvl3
  let stopped_high_ua = -1e6*(high1*i_stop1 + high2*i_stop2 + high3*i_stop3)
  let stopped_low_ua = -1e6*(low1*i_stop1 + low2*i_stop2 + low3*i_stop3)
  let stopped_mid_ua = -1e6*(mid1*i_stop1 + mid2*i_stop2 + mid3*i_stop3)
else
  echo "wdog_measure: the three stops were not one high, one low and one between; measure failed"
end

* while the clock runs, from 1 us after each release: the furthest either timer runs, in % of
* VDDL; and CLKOK's falls over the whole run, which are 3 when only the three stops tripped it
let t_r0 = t_rel0 + 1u
let t_r2 = t_rel1 + 1u
let t_r4 = t_rel2 + 1u
let t_r6 = t_rel3 + 1u
let t_end = time[length(time)-1]
meas tran pk1 max trun from=$&t_r0 to=$&t_last1
meas tran pk2 max trun from=$&t_r2 to=$&t_last2
meas tran pk3 max trun from=$&t_r4 to=$&t_last3
meas tran pk4 max trun from=$&t_r6 to=$&t_end
let timer_peak_pct = max(max(pk1, pk2), max(pk3, pk4))
let nt = length(time)
let okhigh = v(okb) gt vh
let okstep = okhigh[1,nt-1] - okhigh[0,nt-2]
let clkok_falls = (mean(abs(okstep))*(nt-1) - mean(okstep)*(nt-1))/2
let running_ua = -1e6*i_run
print trip_high_us trip_low_us trip_mid_us release_high_ns release_low_ns
print trip_level_high_pct trip_level_low_pct trip_level_mid_pct
print timer_peak_pct clkok_falls running_ua stopped_high_ua stopped_low_ua stopped_mid_ua
