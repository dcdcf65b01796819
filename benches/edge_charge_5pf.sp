* edge_charge_5pf: one full-scale pulse on the 100 uA range with 5 pF on each of CH and REF (pad, ESD and route)
.param rsel=1 slope=0 start2=1 trsel2=1 rsel2=1 treset2=1
.include inc/edge.inc
.param cw=5p vin=1.0
