* electrode_model: the specification's three-element Pt-black electrode, 10 kOhm of tissue from T
* to E, 20 nF of double layer parallel to 10 MOhm of Faradaic resistance from E to REF. Bench
* load, not part of the IP: plain elements.
.subckt electrode_model T REF E
RT T E 10k
CDL E REF 20n
RF E REF 10meg
.ends electrode_model
