.subckt ardelt_sc1 VINP VINN VREF XP XN FBP FBN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB CAL GCAL GSEL RST VDD VSS

* LOCAL CONTROL
* calibration select
XMcali CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMcalp CALB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* gain frame and its even cycles
XMgci GCALB GCAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMgcp GCALB GCAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMgsi GSELB GSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMgsp GSELB GSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* VINP sampling, PH1D and not CAL
XMsnp1 SIGB PH1D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMsnp2 SIGB CALB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMsnn1 SIGB PH1D SIGM VSS sg13_lv_nmos w=0.3u l=0.13u
XMsnn2 SIGM CALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMsip SIG SIGB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMsin SIG SIGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* calibration short, PH1D and CAL
XMcnp1 SHTB PH1D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMcnp2 SHTB CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMcnn1 SHTB PH1D SHTM VSS sg13_lv_nmos w=0.3u l=0.13u
XMcnn2 SHTM CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMcip SHT SHTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMcin SHT SHTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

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

* INPUT DISCONNECT
* Open through the gain frame. They switch only at frame edges, away from the plates, so they
* are wide for low series resistance at mid-rail.
XMi1n VINP GCALB VMP VSS sg13_lv_nmos w=1u l=0.13u
XMi1p VINP GCAL VMP VDD sg13_lv_pmos w=2u l=0.13u
XMi2n VINN GCALB VMN VSS sg13_lv_nmos w=1u l=0.13u
XMi2p VINN GCAL VMN VDD sg13_lv_pmos w=2u l=0.13u

* GAIN REFERENCE
* Behind the sampling switches, so PH1D of the sampling switches times it as it times the input.
* Even cycles: VREF on the VINP side, VSS on the VINN side.
XMref1n VREF GSEL VMP VSS sg13_lv_nmos w=0.5u l=0.13u
XMref1p VREF GSELB VMP VDD sg13_lv_pmos w=1u l=0.13u
* VSS passes an NMOS alone
XMref2n VSS GSEL VMN VSS sg13_lv_nmos w=0.5u l=0.13u
* Dummy of XMref1p, held off, so that VMN carries the same junction as VMP and the sampling
* switches' charge splits alike on both sides.
XMref2d VMN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
* Odd cycles: both sides shorted, so PH1D shorts the left plates at about 0.25 V.
XModd1n VMP GCAL VMO VSS sg13_lv_nmos w=0.5u l=0.13u
XModd2n VMO GSELB VMN VSS sg13_lv_nmos w=0.5u l=0.13u

* INPUT SAMPLING, LEFT PLATES
* 50 kohm source sets the time constant, so these stay small for low charge injection
XMs1n VMP SIG LSP VSS sg13_lv_nmos w=0.5u l=0.13u
XMs1p VMP SIGB LSP VDD sg13_lv_pmos w=1u l=0.13u
XMk1n VMN SHT LSP VSS sg13_lv_nmos w=0.5u l=0.13u
XMk1p VMN SHTB LSP VDD sg13_lv_pmos w=1u l=0.13u
XMs2n VMN PH1D LSN VSS sg13_lv_nmos w=0.5u l=0.13u
XMs2p VMN PH1DB LSN VDD sg13_lv_pmos w=1u l=0.13u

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

* wide: their resistance with 500 fF is a pole inside the first OTA's loop
XMx1n RPP PH2 XP VSS sg13_lv_nmos w=2u l=0.13u
XMx1p RPP PH2B XP VDD sg13_lv_pmos w=4u l=0.13u
XMx2n RPN PH2 XN VSS sg13_lv_nmos w=2u l=0.13u
XMx2p RPN PH2B XN VDD sg13_lv_pmos w=4u l=0.13u

* INTEGRATOR RESET
XMz1n XP RS FBP VSS sg13_lv_nmos w=0.5u l=0.13u
XMz1p XP RSB FBP VDD sg13_lv_pmos w=1u l=0.13u
XMz2n XN RS FBN VSS sg13_lv_nmos w=0.5u l=0.13u
XMz2p XN RSB FBN VDD sg13_lv_pmos w=1u l=0.13u

* CAPACITORS
* Units of 125 fF (9.08 um square), bottom plate (MINUS) on the driven side.
* Cs1 = 2 units
XCs1a RPP LSP cap_cmim w=9.08u l=9.08u
XCs1b RPP LSP cap_cmim w=9.08u l=9.08u
XCs2a RPN LSN cap_cmim w=9.08u l=9.08u
XCs2b RPN LSN cap_cmim w=9.08u l=9.08u

* Cr1 = 2 units
XCr1a RPP LRP cap_cmim w=9.08u l=9.08u
XCr1b RPP LRP cap_cmim w=9.08u l=9.08u
XCr2a RPN LRN cap_cmim w=9.08u l=9.08u
XCr2b RPN LRN cap_cmim w=9.08u l=9.08u

* Ci1 = 6 units
XCi1a XP FBP cap_cmim w=9.08u l=9.08u
XCi1b XP FBP cap_cmim w=9.08u l=9.08u
XCi1c XP FBP cap_cmim w=9.08u l=9.08u
XCi1d XP FBP cap_cmim w=9.08u l=9.08u
XCi1e XP FBP cap_cmim w=9.08u l=9.08u
XCi1f XP FBP cap_cmim w=9.08u l=9.08u
XCi2a XN FBN cap_cmim w=9.08u l=9.08u
XCi2b XN FBN cap_cmim w=9.08u l=9.08u
XCi2c XN FBN cap_cmim w=9.08u l=9.08u
XCi2d XN FBN cap_cmim w=9.08u l=9.08u
XCi2e XN FBN cap_cmim w=9.08u l=9.08u
XCi2f XN FBN cap_cmim w=9.08u l=9.08u
.ends ardelt_sc1
