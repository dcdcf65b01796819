* electrode: the three-element Pt-black electrode model of the specification (20 nF double layer
* parallel to 10 MOhm Faradaic resistance, in series with 10 kOhm tissue) between CH and REF,
* with 1 pF of estimated wiring on each of CH and REF. VIT is a 0 V probe in series with the
* tissue resistor: i(vit) < 0 is cathodic (current from REF through the tissue into CH).
* Bench load, not part of the IP: plain elements. The deck may raise cw after this file.
.param cw=1p
VIT ch chx 0
RT chx e 10k
CDL e ref 20n
RF e ref 10meg
CWCH ch 0 {cw}
CWREF ref 0 {cw}
