* copy_measure: copy error of the mirror chain, the sink current over M_SET's current less one,
* in percent, at 2, 10 and 100 % of full scale. Expects the vectors ii (sink current, A) and iset
* (M_SET's current, A) over a DC sweep of v(pix) whose last point is full scale. Gives copy2,
* copy10, copy100 and izero (the sink current at the first point, A).
* Included inside a .control section; tested by tests/test_measure.py (tests/cases/copy_*.sp).
let cfs = v(pix)[length(v(pix))-1]
let c2at = 0.02*cfs
let c10at = 0.1*cfs
meas dc ci2 find ii at=$&c2at
meas dc cs2 find iset at=$&c2at
meas dc ci10 find ii at=$&c10at
meas dc cs10 find iset at=$&c10at
let copy2 = 100*(ci2/cs2 - 1)
let copy10 = 100*(ci10/cs10 - 1)
let copy100 = 100*(ii[length(ii)-1]/iset[length(iset)-1] - 1)
let izero = ii[0]
