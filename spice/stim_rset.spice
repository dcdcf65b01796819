* stim_rset: M_SET, the two rppd range legs, and their force and sense switches
*
* Iref = VIN / R: the OTA holds the selected leg's top (sensed through a switch that carries
* no current) at VIN, and M_SET passes that leg's current from DRAIN (the p-mirror's input).
* RNG high (VDDH level): the 100 uA leg (10 kOhm); RNGB high: the 25 uA leg (40 kOhm).
* Both legs come from four identical 20 kOhm rppd units, each its own instance, so each has
* its own mismatch draw: 2 in parallel (10 kOhm) and 2 in series (40 kOhm). Range ratio
* sigma = unit sigma (0.081% in a 30-sample res_typ_mismatch run, budget 0.1%).
*
.subckt stim_rset VSS DRAIN GATE SENSE RNG RNGB
*
* M_SET: W/L 100 keeps it in weak-to-moderate inversion, so its Vgs at 111 uA, ss, 0 C,
* with the source at 1.03 V (body effect) is 1.07 V: gate 2.10 V, inside the OTA's 2.45 V
* swing at 3.0 V. There its Vdsat is 0.16 V; with the drain 1.2 V below VDDH Vds is 0.77 V
* (0.46 V with a diode stand-in for the mirror, still saturated).
XMSET DRAIN GATE SRC VSS sg13_hv_nmos w=100u l=1u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u   ; M_SET
*
* force switches: 10u/0.5u at Vgs about 2 V drops 30 mV at 111 uA (ss, 0 C, gate 3.0 V;
* budget 0.06 V); the same size on both legs for the same leakage and capacitance
XSF1 SRC RNG TOPH VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; force, 100 uA leg
XSF0 SRC RNGB TOPL VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; force, 25 uA leg
*
* sense switches: carry only the OTA input's leakage, so small
XSS1 SENSE RNG TOPH VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sense, 100 uA leg
XSS0 SENSE RNGB TOPL VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sense, 25 uA leg
*
* rppd units: w=2u l=154.5u, 309 um2 (>= 225 um2 for <= 0.1% sigma), 77 squares at
* 260 Ohm/sq plus heads: 20.000 kOhm at typical (run), 17.9 kOhm bcs, 22.2 kOhm wcs
XRU1 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 100 uA leg, unit 1 of 2 in parallel
XRU2 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 100 uA leg, unit 2 of 2 in parallel
XRU3 TOPL MIDL VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, unit 1 of 2 in series
XRU4 MIDL VSS VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, unit 2 of 2 in series
*
* wire loads
.ends stim_rset
