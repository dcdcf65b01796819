* row_load: the gates of the 31 other pixels of a row on the row's lines, and the lines' wire
* Each gate load is a kit capacitor of the charge that 31 pixels' devices on that line take over a
* full swing (benches/blocks/gate_load.sp, tt). Kit capacitors and not the devices themselves,
* because with the devices in place the channel's operating point did not converge.
* Instanced on the channel's inner nodes.
.subckt row_load VSS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB

* 31 pixels' gates
XLRNG RNG VSS cap_cmim w=23.3u l=23.3u ; 0.82 pF, force and sense switches
XLRNGB RNGB VSS cap_cmim w=23.3u l=23.3u ; as RNG
XLPCH PCHB VSS cap_cmim w=18u l=18u ; 0.49 pF, P switches
XLPREF PREFB VSS cap_cmim w=18u l=18u ; as PCHB
XLNCH NCH VSS cap_cmim w=19.3u l=19.3u ; 0.56 pF, N switches
XLNREF NREF VSS cap_cmim w=19.3u l=19.3u ; as NCH
XLSH SHB VSS cap_cmim w=25.5u l=25.5u ; 0.98 pF, two shorting switches
XLWAKE WAKE VSS cap_cmim w=8.6u l=8.6u ; 0.11 pF, sleep switches
XLWAKEB WAKEB VSS cap_cmim w=11.1u l=11.1u ; 0.18 pF, sleep switches

* wire along 32 pixels, about 5 mm a line
Cw_rng RNG VSS 0.8p ; estimate
Cw_rngb RNGB VSS 0.8p ; estimate
Cw_pchb PCHB VSS 0.8p ; estimate
Cw_prefb PREFB VSS 0.8p ; estimate
Cw_nch NCH VSS 0.8p ; estimate
Cw_nref NREF VSS 0.8p ; estimate
Cw_shb SHB VSS 0.8p ; estimate
Cw_wake WAKE VSS 0.8p ; estimate
Cw_wakeb WAKEB VSS 0.8p ; estimate
.ends row_load
