* electrode: the electrode model between CH and REF, with 1 pF of estimated wiring on each of CH
* and REF. VIT is a 0 V probe in series with the tissue resistor: i(vit) < 0 is cathodic (current
* from REF through the tissue into CH). The deck may raise cw after this file.
.include electrode_model.inc
.param cw=1p
VIT ch chx 0
xel chx ref e electrode_model
CWCH ch 0 {cw}
CWREF ref 0 {cw}
