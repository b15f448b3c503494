.subckt ardelt_clkgen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE CKL VDD VSS

* INPUT BUFFER
XMa1n CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa1p CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMa2n CLKI CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa2p CLKI CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* Edges of a few tens of picoseconds on nodes of about 1 fF made the simulator's
* Newton steps overshoot the rails by volts, since the kit's MOS model has no
* voltage limiting. About 8 fF gives edges near 1 ns, which cost nothing at 128 kHz.
XCa1 CLKB VSS cap_cmim w=2u l=2u
XCa2 CLKI VSS cap_cmim w=2u l=2u

* PHASE 1 PATH
* gate held by the late PH2D, so PH1 rises only after every PH2 switch is open
XMn1a N1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1b N1 PH2D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1c N1M CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn1d N1 PH2D N1M VDD sg13_lv_pmos w=1u l=0.13u
* slowed as the input buffer
XCn1 N1 VSS cap_cmim w=2u l=2u

* non-overlap delay
* Five starved inverters into MIM loads, about 15 ns in all at tt. The long devices
* sit with their gates on the rails, so an input edge couples into the load through
* a minimum overlap only and no delay node overshoots the rails.
XMss11n S1A N1 S1AN VSS sg13_lv_nmos w=0.3u l=0.13u
* 6 um sets about 3 ns a stage with 4 x 4 um of MIM at tt
XMrs11n S1AN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss11p S1A N1 S1AP VDD sg13_lv_pmos w=0.6u l=0.13u
* shorter PMOS for equal rise and fall
XMrs11p S1AP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs11 S1A VSS cap_cmim w=4u l=4u
XMss12n S1B S1A S1BN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs12n S1BN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss12p S1B S1A S1BP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs12p S1BP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs12 S1B VSS cap_cmim w=4u l=4u
XMss13n S1C S1B S1CN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs13n S1CN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss13p S1C S1B S1CP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs13p S1CP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs13 S1C VSS cap_cmim w=4u l=4u
XMss14n S1D S1C S1DN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs14n S1DN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss14p S1D S1C S1DP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs14p S1DP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs14 S1D VSS cap_cmim w=4u l=4u
XMss15n S1 S1D S1N VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs15n S1N VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss15p S1 S1D S1P VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs15p S1P VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs15 S1 VSS cap_cmim w=4u l=4u
XMb1n PH1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb1p PH1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc1n PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc1p PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* early-to-late delay
* one starved inverter of the same kind with twice the load, about 5 ns at tt
XMst11n T1 PH1 T1N VSS sg13_lv_nmos w=0.3u l=0.13u
XMrt11n T1N VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMst11p T1 PH1 T1P VDD sg13_lv_pmos w=0.6u l=0.13u
XMrt11p T1P VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCt11 T1 VSS cap_cmim w=6u l=6u
XMf1n PH1D T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMf1p PH1D T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMg1n PH1DB PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMg1p PH1DB PH1D VDD VDD sg13_lv_pmos w=1u l=0.13u

* PHASE 2 PATH
XMn2a N2 CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2b N2 PH1D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2c N2M CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn2d N2 PH1D N2M VDD sg13_lv_pmos w=1u l=0.13u
XCn2 N2 VSS cap_cmim w=2u l=2u

XMss21n S2A N2 S2AN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs21n S2AN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss21p S2A N2 S2AP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs21p S2AP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs21 S2A VSS cap_cmim w=4u l=4u
XMss22n S2B S2A S2BN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs22n S2BN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss22p S2B S2A S2BP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs22p S2BP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs22 S2B VSS cap_cmim w=4u l=4u
XMss23n S2C S2B S2CN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs23n S2CN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss23p S2C S2B S2CP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs23p S2CP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs23 S2C VSS cap_cmim w=4u l=4u
XMss24n S2D S2C S2DN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs24n S2DN VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss24p S2D S2C S2DP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs24p S2DP VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs24 S2D VSS cap_cmim w=4u l=4u
XMss25n S2 S2D S2N VSS sg13_lv_nmos w=0.3u l=0.13u
XMrs25n S2N VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMss25p S2 S2D S2P VDD sg13_lv_pmos w=0.6u l=0.13u
XMrs25p S2P VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCs25 S2 VSS cap_cmim w=4u l=4u
XMb2n PH2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb2p PH2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc2n PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc2p PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u

XMst21n T2 PH2 T2N VSS sg13_lv_nmos w=0.3u l=0.13u
XMrt21n T2N VDD VSS VSS sg13_lv_nmos w=0.3u l=6u
XMst21p T2 PH2 T2P VDD sg13_lv_pmos w=0.6u l=0.13u
XMrt21p T2P VSS VDD VDD sg13_lv_pmos w=0.3u l=1u
XCt21 T2 VSS cap_cmim w=6u l=6u
XMf2n PH2D T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMf2p PH2D T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMg2n PH2DB PH2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMg2p PH2DB PH2D VDD VDD sg13_lv_pmos w=1u l=0.13u

* LOGIC CLOCK
* Taken from PH2 rather than from CLK, so RST and CAL move only after STROBE has fallen.
XMl1n CKL PH2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMl1p CKL PH2B VDD VDD sg13_lv_pmos w=1u l=0.13u

* COMPARATOR STROBE
XMh1n STROBE PH1DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMh1p STROBE PH1DB VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
* Estimates until extraction: each phase runs to both integrators.
Cwph1 PH1 VSS 20f
Cwph1b PH1B VSS 20f
Cwph1d PH1D VSS 20f
Cwph1db PH1DB VSS 20f
Cwph2 PH2 VSS 20f
Cwph2b PH2B VSS 20f
Cwph2d PH2D VSS 20f
Cwph2db PH2DB VSS 20f
Cwstrobe STROBE VSS 5f
Cwckl CKL VSS 5f
.ends ardelt_clkgen
