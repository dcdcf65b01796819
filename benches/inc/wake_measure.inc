* wake_measure: woken pulses against pixels awake throughout, from a transient already run
* For each case k of the list wake_cases it expects i(vitw$k) and i(vita$k), the tissue currents
* of the woken pixel and of one awake throughout (< 0 cathodic), i(vpinw$k), the current into the
* woken pixel's VIN pin, v(vinw$k) and v(vina$k), both VIN pins, and the scalars t_w (WAKE's
* logic edge) and t_c (the cathodic phase's). Included inside a .control section after the tran.
* The deficit is the cathodic charge over the first 20 us that the woken pixel lacks against the
* awake one; its limit is the larger of 0.5 % of a 100 us phase at the awake pixel's current 19 us
* into the phase and 0.5 pC.
let t_end = t_c + 20u
let t_set = t_c + 19u
let wake_margin = 0
let wake_deficit_pc = 0
let vin_charge_pc = 0
let vin_err_mv = 0
let cases = 0
let counted = 0
foreach k $wake_cases
  let cases = cases + 1
  meas tran qw_$k integ i(vitw$k) from=$&t_c to=$&t_end
  meas tran qa_$k integ i(vita$k) from=$&t_c to=$&t_end
  meas tran ia_$k find i(vita$k) at=$&t_set
  meas tran qp_$k integ i(vpinw$k) from=$&t_w to=$&t_c
  meas tran vw_$k find v(vinw$k) at=$&t_c
  meas tran va_$k find v(vina$k) at=$&t_c
  let deficit_$k = 1e12*(abs(qa_$k) - abs(qw_$k))
  let share = 1e12*0.005*abs(ia_$k)*100u
  let limit = share*(share ge 0.5) + 0.5*(share lt 0.5)
  let margin_$k = abs(deficit_$k)/limit
  let pin_$k = 1e12*abs(qp_$k)
  let err_$k = 1000*abs(vw_$k - va_$k)
  print deficit_$k margin_$k pin_$k err_$k
  let counted = counted + 1 + 0*(margin_$k + pin_$k + err_$k)
  let wake_margin = wake_margin*(wake_margin ge margin_$k) + margin_$k*(margin_$k gt wake_margin)
  let wake_deficit_pc = wake_deficit_pc*(wake_deficit_pc ge abs(deficit_$k)) + abs(deficit_$k)*(abs(deficit_$k) gt wake_deficit_pc)
  let vin_charge_pc = vin_charge_pc*(vin_charge_pc ge pin_$k) + pin_$k*(pin_$k gt vin_charge_pc)
  let vin_err_mv = vin_err_mv*(vin_err_mv ge err_$k) + err_$k*(err_$k gt vin_err_mv)
end

* a case whose figures could not be made leaves no worst figure at all
if counted < cases
  unlet wake_margin wake_deficit_pc vin_charge_pc vin_err_mv
end
print wake_margin
print wake_deficit_pc
print vin_charge_pc
print vin_err_mv
