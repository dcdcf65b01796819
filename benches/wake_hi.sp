* wake_hi: pixels woken from a long sleep against pixels awake throughout, 100 uA range
.param rsel=1
.include inc/wake_tb.inc
