* loop_measure: phase margin and unity-gain frequency of a loop closed with unity feedback
* Set the vectors applied (the input, the amplifier's + side) and returned (the node fed back to
* its - side) from the AC run first. Gives pm in degrees and ugf in MHz, where |T| first falls
* through 1.
let lg = returned/(applied - returned)
let lgdb = db(lg)
let lgph = 180*cph(lg)/pi
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph when lgdb=0 fall=1
let pm = 180 + phu
let ugf = fu/1e6
