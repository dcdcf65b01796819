* pixel_hold: the imaging pixel's output onto the channel's VIN, a source behind 10 kOhm, a sample
* switch and the 2 pF hold. Bench load, not part of the IP.
* While HOLD is low the switch is closed and the source tracks the hold through 10 kOhm. From
* HOLD's rising edge both devices are off, their gates at the rails, and VIN is left on the hold
* alone: the source stays behind the open switch at about the held level, and what the switch
* still carries is the pMOS's leakage to its well, about 0.2 mV over a pulse at codes 1 to 16 at
* 85 C (benches/blocks/pixel_hold.sp).
.subckt pixel_hold VDDL VSS SRC HOLD VIN

* output impedance
RO SRC S 10k

* switch gates
XTRK TRK HOLD VDDL VSS sg13g2_inv_1 ; nMOS gate, high while tracking
XTRKB TRKB TRK VDDL VSS sg13g2_inv_1 ; pMOS gate, each device driven by its own cell

* sample switch
XMN S TRK VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: a few kOhm beside 10 kOhm is enough
XMP S TRKB VIN VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; carries VIN near 1.0 V; minimum, because its leakage into the hold grows with width

* hold
XCH1 VIN VSS cap_cmim w=25.7u l=25.7u ; 1.0 pF
XCH2 VIN VSS cap_cmim w=25.7u l=25.7u ; second 1.0 pF unit, 30 um is the largest side
.ends pixel_hold
