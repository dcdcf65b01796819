* edge_charge: one full-scale pulse on the 100 uA range with 1 pF of wiring on CH and REF
.param rsel=1 slope=0 start2=1 trsel2=1 rsel2=1 treset2=1
.include inc/edge.inc
.param cw=1p vin=1.0
