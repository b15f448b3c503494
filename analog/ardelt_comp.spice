.subckt ardelt_comp INP INN STROBE RST D DB VDD VSS

* INPUT CAPACITORS
* XP and XN fall by a volt at every strobe and kicked a bare 10 kohm source by up to
* 220 mV through the pair's gate-drain overlap; with 37 fF a 50 kohm source moves
* 72 mV at most and is back within 10 uV 30 ns after the strobe.
XCinp INP VSS cap_cmim w=5u l=5u
XCinn INN VSS cap_cmim w=5u l=5u

* STRONGARM
* INP above INN pulls XP and then YP low first; YP low with YN high means D = 1.
* triode switch, so the input pair sets the current
XMtail T STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u
* 1 um2 each, about 5.5 mV sigma of pair offset from the kit's 3.9 mV um
XMinp XP INP T VSS sg13_lv_nmos w=2u l=0.5u
XMinn XN INN T VSS sg13_lv_nmos w=2u l=0.5u
* regeneration pair, minimum length for speed; wide PMOS raise the balanced level
XMlnp YP YN XP VSS sg13_lv_nmos w=1u l=0.13u
XMlnn YN YP XN VSS sg13_lv_nmos w=1u l=0.13u
XMlpp YP YN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMlpn YN YP VDD VDD sg13_lv_pmos w=2u l=0.13u

* precharge of all four nodes, so no decision leaves memory
XMrxp XP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMrxn XN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMryp YP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMryn YN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* EXCLUSIVE SET AND RESET
* Set only when YP is low and YN high, reset only for the reverse, so outputs that
* fall together, or a StrongARM still regenerating, change nothing.
* Every threshold here lies below the outputs' balanced level (0.55 V at ss, 0.66 V at
* tt, 0.81 V at ff), so no gate switches, and kicks YP or YN, while the latch still
* holds a small difference. The NOR gates switch no higher than the inverters (both
* 0.48 V at ss), so YP and YN held together at any level raise S and R to 0.4 V at
* most, which moves D by less than 1 mV.
* weak long PMOS puts the threshold near the NMOS threshold
XMbpn YPB YP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMbpp YPB YP VDD VDD sg13_lv_pmos w=0.15u l=3u
XMbnn YNB YN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMbnp YNB YN VDD VDD sg13_lv_pmos w=0.15u l=3u

* S = NOR(YP, YNB, RST), the twin of R so that YP and YN see equal loads
* three weak PMOS in series switch lower than the inverters
XMsn1 S YP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMsn2 S YNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMsn3 S RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMsp3 SM2 RST VDD VDD sg13_lv_pmos w=0.15u l=2u
XMsp1 SM1 YNB SM2 VDD sg13_lv_pmos w=0.15u l=2u
XMsp2 S YP SM1 VDD sg13_lv_pmos w=0.15u l=2u

* R = NOR(YN, YPB, RST)
XMrn1 R YN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrn2 R YPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrn3 R RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrp3 RM2 RST VDD VDD sg13_lv_pmos w=0.15u l=2u
XMrp1 RM1 YPB RM2 VDD sg13_lv_pmos w=0.15u l=2u
XMrp2 R YN RM1 VDD sg13_lv_pmos w=0.15u l=2u

* NOR LATCH
* An output rises only once the other is low, so D and DB never overlap high.
* D = NOR(R, DB)
XMdn1 D R VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMdn2 D DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMdp1 DM R VDD VDD sg13_lv_pmos w=1u l=0.13u
XMdp2 D DB DM VDD sg13_lv_pmos w=1u l=0.13u

* DB = NOR(S, RST, D), so RST holds D = 1
XMen1 DB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMen2 DB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMen3 DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMep1 EM1 S VDD VDD sg13_lv_pmos w=1u l=0.13u
XMep2 EM2 RST EM1 VDD sg13_lv_pmos w=1u l=0.13u
XMep3 DB D EM2 VDD sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
* Estimates until extraction: internal nets 1 fF, outputs run to both integrators.
Cwxp XP VSS 1f
Cwxn XN VSS 1f
Cwyp YP VSS 1f
Cwyn YN VSS 1f
Cwd D VSS 5f
Cwdb DB VSS 5f
.ends ardelt_comp
