* row_load: the gates of the 31 other pixels of a row on the row's lines, and the lines' wire
* Each line carries one kit device with 31 times the width of the pixel's devices on that line,
* so the shifters see the gates' own voltage-dependent charge; source and drain sit at the rail
* that the pixels' devices mostly see at their edges. Instanced on the channel's inner nodes.
.subckt row_load VDDH VSS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB

* range switches: force w=10u and sense w=2u, l=0.5u, 31 times
XLRNG VSS RNG VSS VSS sg13_hv_nmos w=372u l=0.5u ng=62 as=64p ad=64p ps=868u pd=868u
XLRNGB VSS RNGB VSS VSS sg13_hv_nmos w=372u l=0.5u ng=62 as=64p ad=64p ps=868u pd=868u

* bridge switches, w=9u, 31 times
XLPCH VDDH PCHB VDDH VDDH sg13_hv_pmos w=279u l=0.4u ng=62 as=50p ad=50p ps=688u pd=688u
XLPREF VDDH PREFB VDDH VDDH sg13_hv_pmos w=279u l=0.4u ng=62 as=50p ad=50p ps=688u pd=688u
XLNCH VSS NCH VSS VSS sg13_hv_nmos w=279u l=0.45u ng=62 as=50p ad=50p ps=688u pd=688u
XLNREF VSS NREF VSS VSS sg13_hv_nmos w=279u l=0.45u ng=62 as=50p ad=50p ps=688u pd=688u

* shorting switches, two of w=9u, 31 times
XLSH VDDH SHB VDDH VDDH sg13_hv_pmos w=558u l=0.4u ng=124 as=100p ad=100p ps=1376u pd=1376u

* sleep switches, w=1u, 31 times
XLWAKE VDDH WAKE VDDH VDDH sg13_hv_pmos w=62u l=0.4u ng=62 as=21p ad=21p ps=166u pd=166u
XLWAKEBP VDDH WAKEB VDDH VDDH sg13_hv_pmos w=31u l=0.4u ng=31 as=11p ad=11p ps=83u pd=83u
XLWAKEBN VSS WAKEB VSS VSS sg13_hv_nmos w=62u l=0.45u ng=62 as=21p ad=21p ps=166u pd=166u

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
