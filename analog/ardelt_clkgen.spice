.subckt ardelt_clkgen CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE CKL VDD VSS

* INPUT BUFFER
* one inverter; the phase 1 path takes CLK itself, so no second stage switches on its own
XMa1n CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa1p CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* Edges of a few tens of picoseconds on nodes of about 1 fF made the simulator's
* Newton steps overshoot the rails by volts, since the kit's MOS model has no
* voltage limiting. About 8 fF gives edges near 1 ns, which cost nothing at 128 kHz.
XCa1 CLKB VSS cap_cmim w=2u l=2u

* PHASE 1 PATH
* NAND of the clock and the other phase's late inverse, so PH1 rises only after every PH2 switch is open
XMn1a N1 CLK N1M VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1b N1M PH2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn1c N1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMn1d N1 PH2DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCn1 N1 VSS cap_cmim w=2u l=2u

* non-overlap delay
* One RC of about 16 ns with no transistor of its own, since the simulator evaluates every
* transistor at every time point and each switching stage adds a burst of points.
* 80 um of rppd, about 41 kohm, into 16 x 16 um of MIM, about 390 fF
XRs1 N1 S1 VSS rppd w=0.5u l=80u
XCs1 S1 VSS cap_cmim w=16u l=16u
XMb1n PH1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb1p PH1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc1n PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc1p PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* early-to-late delay
* the same RC from PH1B with half the resistor and a smaller MIM, about 7 ns
XRt1 PH1B T1 VSS rppd w=0.5u l=40u
XCt1 T1 VSS cap_cmim w=15u l=15u
XMf1n PH1D T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMf1p PH1D T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMg1n PH1DB PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMg1p PH1DB PH1D VDD VDD sg13_lv_pmos w=1u l=0.13u

* PHASE 2 PATH
* NAND of the clock and the other phase's late inverse, so PH2 rises only after every PH1 switch is open
XMn2a N2 CLKB N2M VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2b N2M PH1DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMn2c N2 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMn2d N2 PH1DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCn2 N2 VSS cap_cmim w=2u l=2u

* non-overlap delay, as in phase 1
XRs2 N2 S2 VSS rppd w=0.5u l=80u
XCs2 S2 VSS cap_cmim w=16u l=16u
XMb2n PH2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb2p PH2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMc2n PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc2p PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* early-to-late delay
* the same RC from PH2B with half the resistor and a smaller MIM, about 7 ns
XRt2 PH2B T2 VSS rppd w=0.5u l=40u
XCt2 T2 VSS cap_cmim w=15u l=15u
XMf2n PH2D T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMf2p PH2D T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMg2n PH2DB PH2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMg2p PH2DB PH2D VDD VDD sg13_lv_pmos w=1u l=0.13u

* LOGIC CLOCK
* Beside the PH2 buffer on the same RC node, so it switches with PH2, and RST and CAL move
* only after STROBE has fallen.
XMl1n CKL S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMl1p CKL S2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* COMPARATOR STROBE
* beside the PH1D buffer on the same RC node, so it switches with PH1D
XMh1n STROBE T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMh1p STROBE T1 VDD VDD sg13_lv_pmos w=1u l=0.13u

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
