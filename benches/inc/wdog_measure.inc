* wdog_measure: trip and release of the clock watchdog, inside .control after the tran
* Expects v(clk) (the watchdog's clock pin), v(okb) (its receiver's output), v(vddl), v(xw.ta)
* (timer A, rising from VSS as it runs), v(xw.tb) (timer B, falling from VDDL as it runs) and
* i(vdl) (the watchdog's own supply). The clock runs from the start and stops twice, once at each
* level in either order, each time for longer than a trip. Tested on synthetic records by
* tests/test_measure.py (tests/cases/wdog_*.sp).
let vh = v(vddl)[0]/2
let vdd1 = v(vddl)[0]

* CLKOK edges: the first release ends the operating point's tripped state
meas tran t_rel0 when v(okb)=$&vh rise=1
meas tran t_trip1 when v(okb)=$&vh fall=1 td=$&t_rel0
meas tran t_rel1 when v(okb)=$&vh rise=1 td=$&t_trip1
meas tran t_trip2 when v(okb)=$&vh fall=1 td=$&t_rel1
meas tran t_rel2 when v(okb)=$&vh rise=1 td=$&t_trip2

* last clock edge before each trip, first one after it, and the level it stopped at
meas tran t_last1 when v(clk)=$&vh cross=last from=0 to=$&t_trip1
meas tran t_first1 when v(clk)=$&vh cross=1 td=$&t_trip1
meas tran t_last2 when v(clk)=$&vh cross=last from=$&t_rel1 to=$&t_trip2
meas tran t_first2 when v(clk)=$&vh cross=1 td=$&t_trip2
meas tran clk1 find v(clk) at=$&t_trip1
meas tran clk2 find v(clk) at=$&t_trip2
let high1 = clk1 gt vh
let high2 = clk2 gt vh
let low1 = 1 - high1
let low2 = 1 - high2

* how far the timer that runs furthest has run, in % of VDDL; at each trip this is the trip level
let trun = 100*max(v(xw.ta), vdd1 - v(xw.tb))/vdd1
meas tran lvl1 find trun at=$&t_trip1
meas tran lvl2 find trun at=$&t_trip2

* supply current while the clock runs, and stopped after each trip
let t_a0 = t_rel0 + 1u
let t_a1 = t_last1 - 1u
let t_s10 = t_trip1 + 2u
let t_s11 = t_first1 - 1u
let t_s20 = t_trip2 + 2u
let t_s21 = t_first2 - 1u
meas tran i_run avg i(vdl) from=$&t_a0 to=$&t_a1
meas tran i_stop1 avg i(vdl) from=$&t_s10 to=$&t_s11
meas tran i_stop2 avg i(vdl) from=$&t_s20 to=$&t_s21

* one stop at each level, or no figure
if (high1 + high2) eq 1
  let trip_high_us = 1e6*(high1*(t_trip1 - t_last1) + high2*(t_trip2 - t_last2))
  let trip_low_us = 1e6*(low1*(t_trip1 - t_last1) + low2*(t_trip2 - t_last2))
  let release_high_ns = 1e9*(high1*(t_rel1 - t_first1) + high2*(t_rel2 - t_first2))
  let release_low_ns = 1e9*(low1*(t_rel1 - t_first1) + low2*(t_rel2 - t_first2))
  let trip_level_high_pct = high1*lvl1 + high2*lvl2
  let trip_level_low_pct = low1*lvl1 + low2*lvl2
  let stopped_high_ua = -1e6*(high1*i_stop1 + high2*i_stop2)
  let stopped_low_ua = -1e6*(low1*i_stop1 + low2*i_stop2)
else
  echo "wdog_measure: the two stops were not one at each level; measure failed"
end

* while the clock runs, from 1 us after each release: the furthest either timer runs, in % of
* VDDL; and CLKOK's falls over the whole run, which are 2 when only the two stops tripped it
let t_r0 = t_rel0 + 1u
let t_r1 = t_last1
let t_r2 = t_rel1 + 1u
let t_r3 = t_last2
let t_r4 = t_rel2 + 1u
let t_end = time[length(time)-1]
meas tran pk1 max trun from=$&t_r0 to=$&t_r1
meas tran pk2 max trun from=$&t_r2 to=$&t_r3
meas tran pk3 max trun from=$&t_r4 to=$&t_end
let timer_peak_pct = max(max(pk1, pk2), pk3)
let nt = length(time)
let okhigh = v(okb) gt vh
let okstep = okhigh[1,nt-1] - okhigh[0,nt-2]
let clkok_falls = (mean(abs(okstep))*(nt-1) - mean(okstep)*(nt-1))/2
let running_ua = -1e6*i_run
print trip_high_us trip_low_us release_high_ns release_low_ns trip_level_high_pct trip_level_low_pct
print timer_peak_pct clkok_falls running_ua stopped_high_ua stopped_low_ua
