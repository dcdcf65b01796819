* inl_measure: end-point INL of a DC input sweep (specification, section 3). Expects the vector
* ii (output current, A) over a sweep of v(pix) (the input, V) from 0 to 1.000 V, in the plot of
* that sweep. Gives inl (largest deviation from the straight line through the two end points,
* in % of the current at the last point) and fs (the current at the last point, A).
* Included inside a .control section; tested by tests/test_measure.py (tests/cases/inl_*.sp).
let fs = ii[length(ii)-1]
let vx = v(pix)
let line = ii[0] + (fs - ii[0])*(vx - vx[0])/(vx[length(vx)-1] - vx[0])
let inl = 100*vecmax(abs(ii - line))/abs(fs)
