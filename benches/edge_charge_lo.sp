* edge_charge_lo: one full-scale pulse on the 25 uA range with 1 pF of wiring on CH and REF
.param rsel=0 slope=0 start2=1 trsel2=1 rsel2=0 treset2=1
.include inc/edge.inc
.param cw=1p vin=1.0
