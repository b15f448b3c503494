.subckt ardelt_ota1 INP INN OUTP OUTN VCM IB CMS CMC PH1 PH1B PH2 PH2B VDD VSS

* BIAS
* PMOS mirror unit 1u/2u at 25 nA, NMOS unit 0.5u/16u at 12.5 nA; ratios by finger count only
XMbias IB IB VDD VDD sg13_lv_pmos w=8u l=2u ng=8

* INPUT PAIR
* 500 nA tail: 400 nA for the pair, 100 nA for the replica; well tied to its source for headroom at ss
* wide pair in weak inversion for gm/I, 20 um2 each against flicker noise
XMtail TAIL IB VDD VDD sg13_lv_pmos w=20u l=2u ng=20
XMinp FIRSTP INP TAIL TAIL sg13_lv_pmos w=20u l=1u ng=8
XMinn FIRSTN INN TAIL TAIL sg13_lv_pmos w=20u l=1u ng=8

* LOAD BIAS
* A replica of the pair (two fingers to its eight) feeds the load diode, so the loads follow the pair current.
* With a fixed load bias, a high input common mode in reset cuts the pair off and the loads hold the outputs
* at VDD; the replica ratio error is what is left of that latch.
XMrepp BIASN INP TAIL TAIL sg13_lv_pmos w=5u l=1u ng=2
XMrepn BIASN INN TAIL TAIL sg13_lv_pmos w=5u l=1u ng=2
XMbiasd BIASN BIASN VSS VSS sg13_lv_nmos w=4u l=16u ng=8

* COMMON-MODE PAIR
* 150 nA tail; CMC above VCM steers current away from the first-stage outputs
XMcmtail CMTAIL IB VDD VDD sg13_lv_pmos w=6u l=2u ng=6
XMcmc VSS CMC CMTAIL CMTAIL sg13_lv_pmos w=5u l=1u ng=2
XMcmp FIRSTP VCM CMTAIL CMTAIL sg13_lv_pmos w=2.5u l=1u
XMcmn FIRSTN VCM CMTAIL CMTAIL sg13_lv_pmos w=2.5u l=1u

* FIRST-STAGE LOADS
* 225 nA each (2.25 times the diode), 12.5 nA short of the pair side plus half the CM tail; the CM pair
* makes up the rest, which leaves it more range towards the latch in reset
XMloadp FIRSTP BIASN VSS VSS sg13_lv_nmos w=9u l=16u ng=18
XMloadn FIRSTN BIASN VSS VSS sg13_lv_nmos w=9u l=16u ng=18

* SECOND STAGES
* 300 nA each; the NMOS cascode on VCM lifts the output resistance past the kit's low NMOS gds
XMsrcp OUTP IB VDD VDD sg13_lv_pmos w=12u l=2u ng=12
XMsrcn OUTN IB VDD VDD sg13_lv_pmos w=12u l=2u ng=12
XMcasp OUTP VCM CASP VSS sg13_lv_nmos w=4u l=0.5u
XMcasn OUTN VCM CASN VSS sg13_lv_nmos w=4u l=0.5u
XMdrvp CASP FIRSTP VSS VSS sg13_lv_nmos w=2u l=1u
XMdrvn CASN FIRSTN VSS VSS sg13_lv_nmos w=2u l=1u

* COMPENSATION
* 408 fF Miller capacitors and about 320 kohm, sized on the extracted cell, whose wiring took 12 degrees
* at ff, 85 C; a longer resistor lowers the zero and lifts the reset crossover at -40 C, a shorter one loses
* the zero's lead at 85 C, where the second stage's gm is lowest
XCcp OUTP ZEROP cap_cmim w=16.5u l=16.5u
XCcn OUTN ZERON cap_cmim w=16.5u l=16.5u
XRzp ZEROP FIRSTP VSS rppd w=0.5u l=104u b=5
XRzn ZERON FIRSTN VSS rppd w=0.5u l=104u b=5

* COMMON-MODE SENSE
* 40 fF sense capacitors hold the output common mode on CMS
XCsp OUTP CMS cap_cmim w=5.16u l=5.16u
XCsn OUTN CMS cap_cmim w=5.16u l=5.16u

* 20 fF flying capacitors, emptied to VCM in PH2 and shared with the sense capacitors in PH1
XCfp FLYOUTP FLYSENSEP cap_cmim w=3.65u l=3.65u
XCfn FLYOUTN FLYSENSEN cap_cmim w=3.65u l=3.65u
XMsop OUTP PH1 FLYOUTP VSS sg13_lv_nmos w=0.3u l=0.13u
XMsopb OUTP PH1B FLYOUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XMsspn CMS PH1 FLYSENSEP VSS sg13_lv_nmos w=0.3u l=0.13u
XMsspb CMS PH1B FLYSENSEP VDD sg13_lv_pmos w=0.6u l=0.13u
XMson OUTN PH1 FLYOUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XMsonb OUTN PH1B FLYOUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XMssnn CMS PH1 FLYSENSEN VSS sg13_lv_nmos w=0.3u l=0.13u
XMssnb CMS PH1B FLYSENSEN VDD sg13_lv_pmos w=0.6u l=0.13u
XMrop VCM PH2 FLYOUTP VSS sg13_lv_nmos w=0.3u l=0.13u
XMropb VCM PH2B FLYOUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XMrsp VCM PH2 FLYSENSEP VSS sg13_lv_nmos w=0.3u l=0.13u
XMrspb VCM PH2B FLYSENSEP VDD sg13_lv_pmos w=0.6u l=0.13u
XMron VCM PH2 FLYOUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XMronb VCM PH2B FLYOUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XMrsn VCM PH2 FLYSENSEN VSS sg13_lv_nmos w=0.3u l=0.13u
XMrsnb VCM PH2B FLYSENSEN VDD sg13_lv_pmos w=0.6u l=0.13u
.ends ardelt_ota1
