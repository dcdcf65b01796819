.subckt stim_rset VSS DRAIN GATE SENSE RNG RNGB VNS WAKEB
* The sense switches must carry no current: SENSE taps each leg's top apart from the force path,
* so the force switch's drop stays out of the loop. RNG selects the 10 kOhm leg (100 uA), RNGB
* the 40 kOhm leg (25 uA).

* current-setting device
XMSET DRAIN GATE SRC VSS sg13_hv_nmos w=100u l=1u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u   ; W/L 100, weak to moderate inversion: gate 2.10 V at 111 uA, slow

* force switches
XSF1 SRC RNG TOPH VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; 30 mV at 111 uA, slow
XSF0 SRC RNGB TOPL VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; same as the 100 uA leg, equal leakage and load

* sense switches
XSS1 SENSE RNG TOPH VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries only the OTA's input leakage
XSS0 SENSE RNGB TOPL VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same

* parking, while asleep
* The row's VNS copies about 10 nA into the mirror's input, so the mirror's and the sink's gates
* wait near their thresholds and a wake at the lowest codes starts from there.
XMPKS DRAIN WAKEB PK VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch, off while awake; PK stays held by MPK
XMPK PK VNS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; the row's VNS diode size, same current

* range legs, four identical 20 kOhm units, each its own mismatch draw
XRU1 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 309 um2 for matching; 100 uA leg, 1 of 2 in parallel
XRU2 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 100 uA leg, 2 of 2 in parallel
XRU3 TOPL MIDL VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, 1 of 2 in series
XRU4 MIDL VSS VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, 2 of 2 in series
.ends stim_rset
