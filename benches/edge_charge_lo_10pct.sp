* edge_charge_lo_10pct: one pulse on the 25 uA range at 10 % of full scale (VIN = 0.1 V)
.param rsel=0 slope=0 start2=1 trsel2=1 rsel2=0 treset2=1
.include inc/edge.inc
.param cw=1p vin=0.1
