.subckt ardelt_clkgen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE CKL VDD VSS

* INPUT BUFFER
XMa1n CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa1p CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMa2n CLKI CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa2p CLKI CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* PHASE 1 PATH
* gate held by the late PH2D, so PH1 rises only after every PH2 switch is open
XMn1a N1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1b N1 PH2D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1c N1M CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn1d N1 PH2D N1M VDD sg13_lv_pmos w=1u l=0.13u

* non-overlap delay: long channels into a MIM load set about 15 ns at tt
XMd1n S1 N1 VSS VSS sg13_lv_nmos w=0.3u l=10u
XMd1p S1 N1 VDD VDD sg13_lv_pmos w=0.6u l=10u
XCd1 S1 VSS cap_cmim w=5u l=5u
XMb1n PH1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb1p PH1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc1n PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc1p PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* early-to-late delay
XMe1n T1 PH1 VSS VSS sg13_lv_nmos w=0.3u l=4u
XMe1p T1 PH1 VDD VDD sg13_lv_pmos w=0.6u l=4u
XCe1 T1 VSS cap_cmim w=3u l=3u
XMf1n PH1D T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMf1p PH1D T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMg1n PH1DB PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMg1p PH1DB PH1D VDD VDD sg13_lv_pmos w=1u l=0.13u

* PHASE 2 PATH
XMn2a N2 CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2b N2 PH1D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2c N2M CLKI VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn2d N2 PH1D N2M VDD sg13_lv_pmos w=1u l=0.13u

XMd2n S2 N2 VSS VSS sg13_lv_nmos w=0.3u l=10u
XMd2p S2 N2 VDD VDD sg13_lv_pmos w=0.6u l=10u
XCd2 S2 VSS cap_cmim w=5u l=5u
XMb2n PH2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb2p PH2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc2n PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc2p PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u

XMe2n T2 PH2 VSS VSS sg13_lv_nmos w=0.3u l=4u
XMe2p T2 PH2 VDD VDD sg13_lv_pmos w=0.6u l=4u
XCe2 T2 VSS cap_cmim w=3u l=3u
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
