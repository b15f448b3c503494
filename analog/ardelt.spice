.subckt ardelt VINP VINN VREF CLK READY GAIN_OK CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 CODE_5 CODE_6 CODE_7 CODE_8 CODE_9 CODE_10 CODE_11 CODE_12 CODE_13 CODE_14 CODE_15 VDD VSS

* CLOCKS AND BIAS
Xclocks CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE CKL VDD VSS ardelt_clkgen
Xbias IB1 IB2 BIAS_OK VDD VSS ardelt_bias

* FIRST INTEGRATOR
Xinteg1 VINP VINN VREF O1P O1N O1P O1N IB1 CM1 CM1 PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB CAL GCAL GSEL RST VDD VSS ardelt_integ1

* SECOND INTEGRATOR
* X2P carries the O1P charge, so it is the inverting input
Xnetwork2 O1P O1N VREF X2P X2N O2P O2N PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB D DB RST VDD VSS ardelt_sc2
Xamplifier2 X2N X2P O2P O2N VREF IB2 CM2 CM2 PH1 PH1B PH2 PH2B VDD VSS ardelt_ota2

* QUANTIZER
Xcomparator O2P O2N STROBE RST D DB VDD VSS ardelt_comp

* LOGIC
* One threshold on every input bridge, so an edge never passes an unknown state.
Ainputs [CKL BIAS_OK D] [ckl_digital bias_ok_digital d_digital] ardelt_input_bridge
.model ardelt_input_bridge adc_bridge(in_low=0.5 in_high=0.5)
Alogic [ckl_digital bias_ok_digital d_digital] [rst_digital cal_digital gcal_digital gsel_digital GAIN_OK READY CODE_15 CODE_14 CODE_13 CODE_12 CODE_11 CODE_10 CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 ] ardelt_logic_cosim
.model ardelt_logic_cosim d_cosim simulation="ivlng" sim_args=["ardelt_cosim.vvp"]
Aoutputs [rst_digital cal_digital gcal_digital gsel_digital] [rst_level cal_level gcal_level gsel_level] ardelt_output_bridge
.model ardelt_output_bridge dac_bridge(out_low=0 out_high=1)

* logic outputs swing to VDD, through the supply ramp and at every corner
Brstlevel RSTL VSS V = v(rst_level)*v(VDD, VSS)
Bcallevel CALL VSS V = v(cal_level)*v(VDD, VSS)
Bgcallevel GCALL VSS V = v(gcal_level)*v(VDD, VSS)
Bgsellevel GSELL VSS V = v(gsel_level)*v(VDD, VSS)

* kit buffers give RST, CAL, GCAL and GSEL real edges from VDD
Xrstbuffer RST RSTL VDD VSS sg13g2_buf_1
Xcalbuffer CAL CALL VDD VSS sg13g2_buf_1
Xgcalbuffer GCAL GCALL VDD VSS sg13g2_buf_1
Xgselbuffer GSEL GSELL VDD VSS sg13g2_buf_1
.ends ardelt
