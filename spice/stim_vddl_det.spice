.subckt stim_vddl_det VDDH VDDL VSS FRC FRCB VGOOD
* VGOOD is pulled up only through a switch that VDDH drives, so with VDDH absent it sits low on
* its keeper and the sequencer stays in reset until this cell has power.

* replica of a level shifter's latch: pull-downs on VDDL against a pull-up
XMN1 X VDDL VSS VSS sg13_hv_nmos w=0.26u l=0.45u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u ; with XMN2, the shifter's input nMOS at 0.73 of its strength against one pull-up, so it loses at about 0.83 V at skew while every shifter still flips
XMP1 X VSS VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the shifter's pull-up at 5x its L: the static current drops to a fifth

* hysteresis
XMN2 X VDDL HN VSS sg13_hv_nmos w=0.18u l=0.45u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u ; dropped while forcing, so VDDL must rise about 60 mV (skew, tt) above the falling threshold to release
XMN3 HN FRCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, several times XMN2's width so it adds no drop; short L keeps the feedback fast, since a slow one let X oscillate

* decision and drivers
XMI1N XB X VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small: X is a microamp node
XMI1P XB X VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMI1N
XMI2N FRC XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; releases the six shifters' gating devices and wire
XMI2P FRC XB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x the nMOS for pMOS mobility
XMI3N FRCB FRC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XMI2N
XMI3P FRCB FRC VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMI2P

* supply-good output to the sequencer's reset, VDDL domain
XMG1 VDDL FRCB VGOOD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pull-up switch: its gate at VDDH passes the full VDDL
XMG2 VGOOD FRC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; open-drain pull-down while forcing
XMG3 VGOOD VDDL VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper for VDDH absent: long L keeps its draw from VDDL to about 0.2 uA at tt

* wire loads
Cw_x X VSS 2f ; estimate: local node
Cw_hn HN VSS 1f ; estimate: local node
Cw_frc FRC VSS 30f ; estimate: route along the six level shifters
Cw_frcb FRCB VSS 30f ; estimate: as FRC
Cw_vgood VGOOD VSS 10f ; estimate: route to the sequencer's reset receiver
.ends stim_vddl_det
