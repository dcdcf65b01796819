* wake_measure: woken pulses against pixels awake throughout, from a transient already run
* For each case k of the list wake_cases it expects i(vitw$k) and i(vita$k), the tissue currents
* of the woken pixel and of one awake throughout (< 0 cathodic), i(vpinw$k), the current into the
* woken pixel's VIN pin, v(vinw$k) and v(vina$k), both VIN pins, and the scalars t_w (WAKE's
* logic edge), t_h (HOLD's, the sampling instant), t_c (the cathodic phase's) and t_a (the end
* of the anodic phase). Included inside a .control section after the tran.
* The deficit is the cathodic charge over the first 20 us that the woken pixel lacks against the
* awake one; its limit is the larger of 0.5 % of a 100 us phase at the awake pixel's current 19 us
* into the phase and 0.5 pC. VIN's move is counted from 100 ns after HOLD's edge, so that the
* sample switch's own charge, the imaging pixel's and not the channel's, is printed apart as
* the step over those 100 ns. The awake pixel's move is printed beside the woken one's, because
* the phase edges move both.
let t_end = t_c + 20u
let t_set = t_c + 19u
let t_s = t_h + 100n
let pins = t_h gt t_w
let wake_margin = 0
let wake_deficit_pc = 0
let vin_charge_pc = 0
let vin_err_mv = 0
let vin_inject_mv = 0
let cases = 0
let counted = 0
let pinned = 0
foreach k $wake_cases
  let cases = cases + 1
  meas tran qw_$k integ i(vitw$k) from=$&t_c to=$&t_end
  meas tran qa_$k integ i(vita$k) from=$&t_c to=$&t_end
  meas tran ia_$k find i(vita$k) at=$&t_set
  meas tran vh_$k find v(vinw$k) at=$&t_h
  meas tran vs_$k find v(vinw$k) at=$&t_s
  meas tran vmax_$k max v(vinw$k) from=$&t_s to=$&t_a
  meas tran vmin_$k min v(vinw$k) from=$&t_s to=$&t_a
  meas tran vsa_$k find v(vina$k) at=$&t_s
  meas tran vamax_$k max v(vina$k) from=$&t_s to=$&t_a
  meas tran vamin_$k min v(vina$k) from=$&t_s to=$&t_a
  let deficit_$k = 1e12*(abs(qa_$k) - abs(qw_$k))
  let share = 1e12*0.005*abs(ia_$k)*100u
  let limit = share*(share ge 0.5) + 0.5*(share lt 0.5)
  let margin_$k = abs(deficit_$k)/limit
  let rise = vmax_$k - vs_$k
  let fall = vs_$k - vmin_$k
  let err_$k = 1000*(rise*(rise ge fall) + fall*(fall gt rise))
  let rise = vamax_$k - vsa_$k
  let fall = vsa_$k - vamin_$k
  let err_awake_$k = 1000*(rise*(rise ge fall) + fall*(fall gt rise))
  let inject_$k = 1000*(vs_$k - vh_$k)
  print deficit_$k margin_$k err_$k err_awake_$k inject_$k
  let counted = counted + 1 + 0*(margin_$k + err_$k + err_awake_$k + inject_$k)
  let wake_margin = wake_margin*(wake_margin ge margin_$k) + margin_$k*(margin_$k gt wake_margin)
  let wake_deficit_pc = wake_deficit_pc*(wake_deficit_pc ge abs(deficit_$k)) + abs(deficit_$k)*(abs(deficit_$k) gt wake_deficit_pc)
  let vin_err_mv = vin_err_mv*(vin_err_mv ge err_$k) + err_$k*(err_$k gt vin_err_mv)
  let vin_inject_mv = vin_inject_mv*(vin_inject_mv ge abs(inject_$k)) + abs(inject_$k)*(abs(inject_$k) gt vin_inject_mv)

  * charge drawn through the pin while the imaging pixel still drives it
  if pins
    meas tran qp_$k integ i(vpinw$k) from=$&t_w to=$&t_h
    let pin_$k = 1e12*abs(qp_$k)
    print pin_$k
    let pinned = pinned + 1 + 0*pin_$k
    let vin_charge_pc = vin_charge_pc*(vin_charge_pc ge pin_$k) + pin_$k*(pin_$k gt vin_charge_pc)
  end
end

* a case whose figures could not be made leaves no worst figure at all
let missing = (counted lt cases) + (pinned lt cases*pins)
if missing > 0
  unlet wake_margin wake_deficit_pc vin_charge_pc vin_err_mv vin_inject_mv
end
if pins eq 0
  echo wake_measure: no pin charge, since HOLD rose before WAKE
  unlet vin_charge_pc
end
print wake_margin
print wake_deficit_pc
print vin_charge_pc
print vin_err_mv
print vin_inject_mv
