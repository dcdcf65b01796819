.subckt stim_sink VSS IN SNK VCN
* With SNK low the bottom device leaves saturation and the output resistance falls several-fold
* (benches/blocks/mirror_chain.sp prints it against SNK).

* input side
XMN1 N1 IN VSS VSS sg13_hv_nmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u   ; 1600 um2 for matching
XMN1C IN VCN N1 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; Vov about 0.2 V; small gate, small kick on the row's VCN

* output side
XMN2 N2 IN VSS VSS sg13_hv_nmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u   ; separate instance, own mismatch draw
XMN2C SNK VCN N2 VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; same as the input cascode
.ends stim_sink
