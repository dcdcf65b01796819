.subckt stim_mirror VDDH IN OUT VCP
* At small currents the input cascode leaves saturation and the input side acts as a plain
* diode, so the copy gain moves with amplitude (the dc bench prints the copy error).

* input side
XMP1 A1 IN VDDH VDDH sg13_hv_pmos w=160u l=6u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u   ; 960 um2 for matching
XMP1C IN VCP A1 VDDH sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; short and narrow: its gate charge kicks the row's VCP at each wake

* output side
XMP2 A2 IN VDDH VDDH sg13_hv_pmos w=160u l=6u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u   ; separate instance, own mismatch draw
XMP2C OUT VCP A2 VDDH sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; same as the input cascode
.ends stim_mirror
