.subckt ardelt_bias IB1 IB2 BIAS_OK VDD VSS

* CORE
* weak-inversion beta multiplier, I = n*UT*ln(4)/R, about 200 nA a branch at tt
* mirror fingers are all 2u wide; the kit's narrow-width effect makes narrower fingers weaker
XM1 NB NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XM2 D2 NB S VSS sg13_lv_nmos w=32u l=4u ng=16
* long-channel sg13_lv NMOS gains 20 to 40 % from 0.2 to 0.8 V drain, so the
* cascode holds M2 at the drain voltage of the diode M1
XMk2 PB VC D2 VSS sg13_lv_nmos w=8u l=1u ng=4
XM3 PB PB VDD VDD sg13_lv_pmos w=2u l=4u
XM4 NB PB VDD VDD sg13_lv_pmos w=2u l=4u
* 8 strips of 51 x 0.5 um rppd, 810 squares, 210 kohm at tt
XR1 S R1 VSS rppd w=0.5u l=51u
XR2 R1 R2 VSS rppd w=0.5u l=51u
XR3 R2 R3 VSS rppd w=0.5u l=51u
XR4 R3 R4 VSS rppd w=0.5u l=51u
XR5 R4 R5 VSS rppd w=0.5u l=51u
XR6 R5 R6 VSS rppd w=0.5u l=51u
XR7 R6 R7 VSS rppd w=0.5u l=51u
XR8 R7 VSS VSS rppd w=0.5u l=51u

* CASCODE BIAS
* 50 nA into two stacked diodes at about the density of M1 and the cascodes,
* so every cascoded drain sits near the voltage of the diode M1
XMcb VC PB VDD VDD sg13_lv_pmos w=0.5u l=4u
XMc2 VC VC C1 VSS sg13_lv_nmos w=2u l=1u
XMc1 C1 C1 VSS VSS sg13_lv_nmos w=2u l=4u

* OUTPUT SINKS
XMo1 D3 NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XMk3 IB1 VC D3 VSS sg13_lv_nmos w=8u l=1u ng=4
XMo2 D4 NB VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XMk4 IB2 VC D4 VSS sg13_lv_nmos w=4u l=1u ng=2

* START-UP
* X follows the VDD ramp through CX and opens MS, which pulls current out of the
* PMOS diode into the NMOS diode; the running core then discharges X through MD
* and MS stays off with a negative gate-source voltage.
XCX X VDD cap_cmim w=8u l=8u
XMS PB X NB VSS sg13_lv_nmos w=0.5u l=2u
* about 20 nA at tt, above the CX displacement current of a 10 us ramp
XMD X NB VSS VSS sg13_lv_nmos w=1u l=4u

* BIAS DETECTOR
* A PMOS copy of half the core current against two stacked NMOS on NB, which draw
* about its square root (15 nA at tt). The copy wins once the core carries more
* than about 3 nA at tt and 70 nA at ff 85 C, so Z falls in the zero-current
* state, where a ratio of two plain copies would leave it to leakage.
XMcp Z PB VDD VDD sg13_lv_pmos w=1u l=4u
XMcn Z NB Q VSS sg13_lv_nmos w=8u l=4u ng=4
XMcq Q Q VSS VSS sg13_lv_nmos w=8u l=4u ng=4
* Z stays low while the start-up is active
XMcx Z X VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* long first inverter limits crowbar current while Z moves
XMi1n ZB Z VSS VSS sg13_lv_nmos w=0.3u l=1u
XMi1p ZB Z VDD VDD sg13_lv_pmos w=0.6u l=1u
XMi2n BIAS_OK ZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMi2p BIAS_OK ZB VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends ardelt_bias
