.subckt ardelt_sc2 VIP VIN VREF XP XN FBP FBN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB RST VDD VSS

* LOCAL CONTROL
* DAC select, D and PH2D
XMdnp1 DPB PH2D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMdnp2 DPB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMdnn1 DPB PH2D DPM VSS sg13_lv_nmos w=0.3u l=0.13u
XMdnn2 DPM D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdip DP DPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMdin DP DPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* DAC select, DB and PH2D
XMenp1 DNB PH2D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMenp2 DNB DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMenn1 DNB PH2D DNM VSS sg13_lv_nmos w=0.3u l=0.13u
XMenn2 DNM DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMeip DN DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMein DN DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Reset follows PH1 so that the short opens with the early phase, ahead of PH2 and independent of the logic's delay.
XMrnp1 RSB PH1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrnp2 RSB RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrnn1 RSB PH1 RSM VSS sg13_lv_nmos w=0.3u l=0.13u
XMrnn2 RSM RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMrip RS RSB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMrin RS RSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INPUT SAMPLING, LEFT PLATES
* driven by the first OTA in its hold phase
XMs1n VIP PH1D LSP VSS sg13_lv_nmos w=0.5u l=0.13u
XMs1p VIP PH1DB LSP VDD sg13_lv_pmos w=1u l=0.13u
XMs2n VIN PH1D LSN VSS sg13_lv_nmos w=0.5u l=0.13u
XMs2p VIN PH1DB LSN VDD sg13_lv_pmos w=1u l=0.13u

* left plates shorted in PH2D
XMt1n LSP PH2D LSN VSS sg13_lv_nmos w=0.5u l=0.13u
XMt1p LSP PH2DB LSN VDD sg13_lv_pmos w=1u l=0.13u

* DAC LEFT PLATES
* shorted in PH1D, charge sharing leaves VREF/2
XMu1n LRP PH1D LRN VSS sg13_lv_nmos w=0.5u l=0.13u
XMu1p LRP PH1DB LRN VDD sg13_lv_pmos w=1u l=0.13u

* D = 1 puts the VINP-side plate at VREF
XMr1n LRP DP VREF VSS sg13_lv_nmos w=0.5u l=0.13u
XMr1p LRP DPB VREF VDD sg13_lv_pmos w=1u l=0.13u
XMg1n LRN DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMr2n LRN DN VREF VSS sg13_lv_nmos w=0.5u l=0.13u
XMr2p LRN DNB VREF VDD sg13_lv_pmos w=1u l=0.13u
XMg2n LRP DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* RIGHT PLATES
XMv1n RPP PH1 VREF VSS sg13_lv_nmos w=0.5u l=0.13u
XMv1p RPP PH1B VREF VDD sg13_lv_pmos w=1u l=0.13u
XMv2n RPN PH1 VREF VSS sg13_lv_nmos w=0.5u l=0.13u
XMv2p RPN PH1B VREF VDD sg13_lv_pmos w=1u l=0.13u

* wide: their resistance with 200 fF is a pole inside the second OTA's loop
XMx1n RPP PH2 XP VSS sg13_lv_nmos w=1u l=0.13u
XMx1p RPP PH2B XP VDD sg13_lv_pmos w=2u l=0.13u
XMx2n RPN PH2 XN VSS sg13_lv_nmos w=1u l=0.13u
XMx2p RPN PH2B XN VDD sg13_lv_pmos w=2u l=0.13u

* INTEGRATOR RESET
XMz1n XP RS FBP VSS sg13_lv_nmos w=0.5u l=0.13u
XMz1p XP RSB FBP VDD sg13_lv_pmos w=1u l=0.13u
XMz2n XN RS FBN VSS sg13_lv_nmos w=0.5u l=0.13u
XMz2p XN RSB FBN VDD sg13_lv_pmos w=1u l=0.13u

* CAPACITORS
* Units of 40 fF (5.11 um square), bottom plate (MINUS) on the driven side.
* Cs2 = 3 units
XCs1a RPP LSP cap_cmim w=5.11u l=5.11u
XCs1b RPP LSP cap_cmim w=5.11u l=5.11u
XCs1c RPP LSP cap_cmim w=5.11u l=5.11u
XCs2a RPN LSN cap_cmim w=5.11u l=5.11u
XCs2b RPN LSN cap_cmim w=5.11u l=5.11u
XCs2c RPN LSN cap_cmim w=5.11u l=5.11u

* Cr2 = 2 units
XCr1a RPP LRP cap_cmim w=5.11u l=5.11u
XCr1b RPP LRP cap_cmim w=5.11u l=5.11u
XCr2a RPN LRN cap_cmim w=5.11u l=5.11u
XCr2b RPN LRN cap_cmim w=5.11u l=5.11u

* Ci2 = 10 units
XCi1a XP FBP cap_cmim w=5.11u l=5.11u
XCi1b XP FBP cap_cmim w=5.11u l=5.11u
XCi1c XP FBP cap_cmim w=5.11u l=5.11u
XCi1d XP FBP cap_cmim w=5.11u l=5.11u
XCi1e XP FBP cap_cmim w=5.11u l=5.11u
XCi1f XP FBP cap_cmim w=5.11u l=5.11u
XCi1g XP FBP cap_cmim w=5.11u l=5.11u
XCi1h XP FBP cap_cmim w=5.11u l=5.11u
XCi1i XP FBP cap_cmim w=5.11u l=5.11u
XCi1j XP FBP cap_cmim w=5.11u l=5.11u
XCi2a XN FBN cap_cmim w=5.11u l=5.11u
XCi2b XN FBN cap_cmim w=5.11u l=5.11u
XCi2c XN FBN cap_cmim w=5.11u l=5.11u
XCi2d XN FBN cap_cmim w=5.11u l=5.11u
XCi2e XN FBN cap_cmim w=5.11u l=5.11u
XCi2f XN FBN cap_cmim w=5.11u l=5.11u
XCi2g XN FBN cap_cmim w=5.11u l=5.11u
XCi2h XN FBN cap_cmim w=5.11u l=5.11u
XCi2i XN FBN cap_cmim w=5.11u l=5.11u
XCi2j XN FBN cap_cmim w=5.11u l=5.11u

* WIRE LOADS
* Estimates until extraction: bottom plates 4 % of their capacitor, routed nets 2 fF, summing nodes 5 fF.
Cwlsp LSP VSS 5f
Cwlsn LSN VSS 5f
Cwlrp LRP VSS 3f
Cwlrn LRN VSS 3f
Cwfbp FBP VSS 16f
Cwfbn FBN VSS 16f
Cwrpp RPP VSS 4f
Cwrpn RPN VSS 4f
Cwxp XP VSS 5f
Cwxn XN VSS 5f
Cwinp VIP VSS 2f
Cwinn VIN VSS 2f
.ends ardelt_sc2
