* loop_measure: phase margin and unity-gain frequency of a loop broken at INN, from an AC run.
* Expects v(sense) (the returned signal) and v(inn) (the injected one); the loop gain is
* T = -v(sense)/v(inn), positive at low frequency for this negative-feedback loop. Gives pm
* (180 + phase of T where |T| first falls through 1, deg) and ugf (that frequency, MHz).
* Included inside a .control section; tested by tests/test_measure.py (tests/cases/loop_*.sp).
let lg = -v(sense)/v(inn)
let lgdb = db(lg)
let lgph = 180*cph(lg)/pi
meas ac fu when lgdb=0 fall=1
meas ac phu find lgph when lgdb=0 fall=1
let pm = 180 + phu
let ugf = fu/1e6
