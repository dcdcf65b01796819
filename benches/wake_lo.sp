* wake_lo: pixels woken from a long sleep against pixels awake throughout, 25 uA range
.param rsel=0
.include inc/wake_tb.inc
