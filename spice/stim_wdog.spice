.subckt stim_wdog VDDL VSS CLK CLKOK CLKI
* Timer A charges while CLKI is low and is cleared while it is high; timer B discharges while
* CLKI is high and is set while it is low. A clock stopped low trips A, one stopped high trips B.
* CLK reaches nothing but the receiver, whose latch leaves CLKI at a rail for any level on the
* pin, so a clock stopped between the rails runs one timer out as a stop at a rail does.
* The receiver is an inverter latched by a keeper, not a six-transistor Schmitt trigger and an
* output inverter: every stage that switches at each clock edge lengthens the transients of each
* bench that includes this cell.

* clock receiver, inverting stage held by a keeper from CLKI, then the output stage
XMC1 CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L: less crowbar current at each edge, and fewer solver iterations than at minimum L
XMC2 CLKB CLK VDDL VDDL sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 3x the nMOS: puts the two thresholds either side of VDDL/2
XMK1 CLKB CLKI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper, against MC2 sets the falling threshold
XMK2 CLKB CLKI VDDL VDDL sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeper, against MC1 sets the rising threshold
XMO1 CLKI CLKB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; edges of about 1 ns into the timers' gates and the sequencer's clock input
XMO2 CLKI CLKB VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x the nMOS for pMOS mobility

* timer A: TA rises through RA while CLKI is low
XRA VDDL TA VSS rppd w=0.5u l=50u b=107 ; 2.8 MOhm at minimum width: tau 7.6 us with 2.7 pF; MRA shunts its 0.43 uA while CLKI is high
XMRA TA CLKI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears 2.7 pF in a few ns and holds TA within a mV of VSS against RA
XCA1 TA VSS cap_cmim w=30u l=30u ; largest unit of the kit's generator
XCA2 TA VSS cap_cmim w=30u l=30u ; second unit, 2.7 pF in all

* timer B: TB falls through RB while CLKI is high
XRB TB VSS VSS rppd w=0.5u l=50u b=107 ; as RA
XMRB TB CLKI VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x MRA's width for pMOS mobility
XCB1 TB VSS cap_cmim w=30u l=30u ; as CA1
XCB2 TB VSS cap_cmim w=30u l=30u ; as CA2

* A still clear
XMIAN AOK TA VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L limits the current while TA ramps slowly through the threshold
XMIAP AOK TA VDDL VDDL sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5x the nMOS: threshold near VDDL/2

* X = NAND(AOK, TB), high when either timer has run out
XMNA X AOK XN VSS sg13_lv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; long L, as MIAN
XMNB XN TB VSS VSS sg13_lv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as MNA
XMPA X AOK VDDL VDDL sg13_lv_pmos w=0.75u l=1u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; X's rise on A's trip, through one more stage
XMPB X TB VDDL VDDL sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; against the nMOS pair it puts TB's threshold where B trips in about A's time

* Schmitt inverter, so the slow rise of X makes one clean edge; CLKOK = NOT X
XMS1 SN X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum L, pull-down stack
XMS2 CLKOK X SN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MS1
XMS3 VDDL CLKOK SN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback, 0.6x the stack, sets the hysteresis
XMS4 SP X VDDL VDDL sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 1.5x the nMOS stack; drives one receiver input and its route
XMS5 CLKOK X SP VDDL sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as MS4
XMS6 VSS CLKOK SP VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; feedback, 0.6x the stack

* wire loads
Cw_clkb CLKB VSS 1f ; estimate: local node
Cw_clki CLKI VSS 5f ; estimate: route to the clearing devices, the keeper and the port
Cw_ta TA VSS 5f ; estimate: capacitor plates to reset and inverter
Cw_tb TB VSS 5f ; estimate: as TA
Cw_aok AOK VSS 1f ; estimate: local node
Cw_x X VSS 1f ; estimate: local node
Cw_sn SN VSS 1f ; estimate: local node
Cw_sp SP VSS 1f ; estimate: local node
Cw_clkok CLKOK VSS 10f ; estimate: route to the sequencer's reset receiver
.ends stim_wdog
