ardelt first integrator: OTA1 differential and common-mode loop gain in PH1, PH2 and reset
.include ../analog/ardelt_sc1.spice
.include ../analog/ardelt_sc2.spice
.include ../analog/ardelt_integ1.spice
.include ../analog/ardelt_ota1.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vref}
Iib ib 0 200n

* STATIC PHASES
* late copies follow the early ones; the control block sets the levels of each state
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Vrst rst 0 0
Vcal cal 0 0
Vd d 0 {vdd}
Vdb db 0 0

* INPUT
Vsrcp srcp 0 0.6
Vsrcn srcn 0 0.6
Rsrcp srcp vinp 50k
Rsrcn srcn vinn 50k

* DEVICE UNDER TEST
Xdut vinp vinn vref outp outn fbp fbn ib cms cmc ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db cal 0 0 rst vdd 0 ardelt_integ1

* NEXT STAGE
Xload outp outn vref vref vref vref vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db rst vdd 0 ardelt_sc2

* DIFFERENTIAL BREAK
* Middlebrook double injection between the output and the far plate of Ci
Vbrkp fbp outp dc 0 ac 0
Vbrkn fbn outn dc 0 ac 0
Ibrkp 0 fbp dc 0 ac 0
Ibrkn 0 fbn dc 0 ac 0

* COMMON-MODE BREAK
Vbrkc cmc cms dc 0 ac 0
Ibrkc 0 cmc dc 0 ac 0

* BENCH-ONLY DC PATHS
* 1 Gohm rather than 1 Tohm, or gate leakage would set these nodes. Across Ci it closes the
* differential loop at DC with a pole below 1 kHz, far below the crossover.
Rsensep outp cms 1G
Rsensen outn cms 1G
Rsump fbp xdut.xp 1G
Rsumn fbn xdut.xn 1G

.control
op
let vh = v(vdd)
set vhigh = $&vh
let supply = -i(vdd)*1e6
echo "supply_ua = $&supply"

* STATES: PH1, PH2, RESET
setplot const
let lev1 = vector(3)*0
let lev2 = vector(3)*0
let levr = vector(3)*0
let lev1[0] = 1
let lev2[1] = 1
let lev1[2] = 1
let levr[2] = 1
let pmd = vector(3)*0
let pmc = vector(3)*0
let fud = vector(3)*0
let fuc = vector(3)*0
let gain = vector(3)*0
let cmout = vector(3)*0
let drift = vector(3)*0

let k = 0
while k lt 3
  alter vph1 dc = lev1[k]*$vhigh
  alter vph1b dc = (1-lev1[k])*$vhigh
  alter vph2 dc = lev2[k]*$vhigh
  alter vph2b dc = (1-lev2[k])*$vhigh
  alter vrst dc = levr[k]*$vhigh
  * In reset the point is often found only by source stepping or ngspice's transient fallback, so
  * 5 us from it, about five time constants of the common-mode loop, show whether it holds.
  tran 20n 5u
  let cmout[k] = 0.5*(v(outp)[0]+v(outn)[0])
  let moved = abs(v(outp)-v(outp)[0])
  let moved = moved + abs(v(outn)-v(outn)[0])
  let moved = moved + abs(v(xdut.xp)-v(xdut.xp)[0])
  let moved = moved + abs(v(xdut.xn)-v(xdut.xn)[0])
  let moved = moved + abs(v(cms)-v(cms)[0])
  let drift[k] = vecmax(moved)*1e6
  destroy all

  * voltage injection
  alter @vbrkp[acmag] = 0.5
  alter @vbrkn[acmag] = -0.5
  alter @vbrkc[acmag] = 1
  alter @ibrkp[acmag] = 0
  alter @ibrkn[acmag] = 0
  alter @ibrkc[acmag] = 0
  ac dec 20 10 1g
  set vrun = $curplot
  let tvd = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  let tvc = -v(cms)/v(cmc)
  let ol = mag((v(outp)-v(outn))/(v(xdut.xn)-v(xdut.xp)))
  let gain[k] = db(ol[0])

  * current injection
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @vbrkc[acmag] = 0
  alter @ibrkp[acmag] = 0.5
  alter @ibrkn[acmag] = -0.5
  alter @ibrkc[acmag] = 1
  ac dec 20 10 1g
  let tid = (i(vbrkp)-i(vbrkn))/(1-i(vbrkp)+i(vbrkn))
  let tic = i(vbrkc)/(1-i(vbrkc))
  let td = ({$vrun}.tvd*tid-1)/({$vrun}.tvd+tid+2)
  let tc = ({$vrun}.tvc*tic-1)/({$vrun}.tvc+tic+2)
  let tdm = mag(td)
  let tcm = mag(tc)
  let tdp = cph(td)*180/pi
  let tcp = cph(tc)*180/pi
  * phase starts at 0 for negative feedback; remove whole turns left by the unwrapping
  let tdp = tdp-360*floor((tdp[0]+180)/360)
  let tcp = tcp-360*floor((tcp[0]+180)/360)
  meas ac fd when tdm=1 fall=1
  meas ac pd find tdp at=$&fd
  meas ac fc when tcm=1 fall=1
  meas ac pc find tcp at=$&fc
  let fud[k] = fd
  * loop gain of the integrating phase, for the datasheet
  if k eq 1
    wrdata loop_gain_ph2.txt tdm tdp
  end
  * margins in (-180, 180]: on the extracted cell the phase unwrapped from 10 Hz kept a whole turn
  let pmd[k] = 180+pd - 360*floor((pd+360)/360)
  let fuc[k] = fc
  let pmc[k] = 180+pc - 360*floor((pc+360)/360)
  destroy all
  let k = k+1
end

* RESULTS
let pmworst = pmd[0] lt pmd[1] ? pmd[0] : pmd[1]
let pmworst = pmworst lt pmd[2] ? pmworst : pmd[2]
let cmworst = pmc[0] lt pmc[1] ? pmc[0] : pmc[1]
let cmworst = cmworst lt pmc[2] ? cmworst : pmc[2]
let gainworst = gain[0] lt gain[1] ? gain[0] : gain[1]
let gainworst = gainworst lt gain[2] ? gainworst : gain[2]
let ugf = fud[1]/1e6
let pm1 = pmd[0]
let pm2 = pmd[1]
let pmr = pmd[2]
let cm1 = pmc[0]
let cm2 = pmc[1]
let cmr = pmc[2]
let ugf1 = fud[0]/1e6
let ugfr = fud[2]/1e6
let cmugf1 = fuc[0]/1e6
let cmugf2 = fuc[1]/1e6
let cmugfr = fuc[2]/1e6
let ocm2 = cmout[1]
let driftworst = vecmax(drift)
echo "pm_deg = $&pmworst"
echo "cm_pm_deg = $&cmworst"
echo "dc_gain_db = $&gainworst"
echo "ugf_mhz = $&ugf"
echo "pm_ph1_deg = $&pm1"
echo "pm_ph2_deg = $&pm2"
echo "pm_reset_deg = $&pmr"
echo "cm_pm_ph1_deg = $&cm1"
echo "cm_pm_ph2_deg = $&cm2"
echo "cm_pm_reset_deg = $&cmr"
echo "ugf_ph1_mhz = $&ugf1"
echo "ugf_reset_mhz = $&ugfr"
echo "cm_ugf_ph1_mhz = $&cmugf1"
echo "cm_ugf_ph2_mhz = $&cmugf2"
echo "cm_ugf_reset_mhz = $&cmugfr"
echo "output_cm_v = $&ocm2"
echo "op_drift_uv = $&driftworst"
.endc
.end
