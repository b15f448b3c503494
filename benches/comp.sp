ardelt comparator: decision time, sign, reset hold, no overlap of D and DB
.include ../analog/ardelt_comp.spice
.include ../analog/ardelt_clkgen.spice
.include ../analog/ardelt_sc1.spice
.include ../analog/ardelt_ota1.spice
.include ../analog/ardelt_integ1.spice
.include ../analog/ardelt_sc2.spice

* SUPPLIES
* the comparator has its own source, so its current is measured alone
* Every source starts at zero and ramps with the supply, so the operating point is all zero:
* with the extracted first integrator as a load, a point at full supply or at zero supply with
* VREF up failed gmin and source stepping at ss.
VDD vdd 0 pwl(0 0 0.5u {vdd})
VCOMP vddcomp 0 pwl(0 0 0.5u {vdd})
VREF vref 0 pwl(0 0 0.5u {vref})

* CLOCK THROUGH A KIT INVERTER
Vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 3.9042u 7.8125u)
Rclk clksrc clkdrv 1k
Xclkbuf clk clkdrv vdd 0 sg13g2_inv_1
Xclkgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe ckl vdd 0 ardelt_clkgen

* RESET THROUGH A KIT BUFFER
* high for cycles 0 to 2 and 10 to 11, edges in the middle of PH2
Vrst rstsrc 0 pwl(0 0 0.5u {vdd} 25.9375u {vdd} 25.9575u 0 80.625u 0 80.645u {vdd} 96.25u {vdd} 96.27u 0)
Rrst rstsrc rstdrv 1k
Xrstbuf rst rstdrv vdd 0 sg13g2_buf_1

* INPUTS
* Differential steps around VREF, each set in the middle of PH2 before its strobe:
* cycles 0 to 12 take -0.4 V, -1 mV, +1 mV, -1 mV, +1 mV, -1 mV, +0.4 V, -0.4 V,
* +1 mV, -1 mV, -0.4 V, -1 mV, -1 mV.
.param c0=-0.4 c1=-1m c2=1m c3=-1m c4=1m c5=-1m c6=0.4 c7=-0.4 c8=1m c9=-1m c10=-0.4 c11=-1m c12=-1m
.param t0=2.5u per=7.8125u tr=20n
.func change(k) {t0+k*per}
Vdiff diff 0 pwl(0 0 0.5u {c0}
+ {change(1)} {c0} {change(1)+tr} {c1} {change(2)} {c1} {change(2)+tr} {c2}
+ {change(3)} {c2} {change(3)+tr} {c3} {change(4)} {c3} {change(4)+tr} {c4}
+ {change(5)} {c4} {change(5)+tr} {c5} {change(6)} {c5} {change(6)+tr} {c6}
+ {change(7)} {c6} {change(7)+tr} {c7} {change(8)} {c7} {change(8)+tr} {c8}
+ {change(9)} {c8} {change(9)+tr} {c9} {change(10)} {c9} {change(10)+tr} {c10}
+ {change(11)} {c10} {change(11)+tr} {c11} {change(12)} {c11} {change(12)+tr} {c12})
Binp insrcp 0 v = v(vref) + 0.5*v(diff)
Binn insrcn 0 v = v(vref) - 0.5*v(diff)
* the second OTA's output resistance, as the brief gives it
Rinp insrcp inp 10k
Rinn insrcn inn 10k

* DEVICE UNDER TEST
Xdut inp inn strobe rst d db vddcomp 0 ardelt_comp

* REAL LOADS
* D and DB gate the DAC switches of both integrators: the first as the whole converter holds
* it, the second network with its summing nodes held at VREF, as OTA2 holds them
Xload1 vip vin vref o1p o1n o1p o1n ib1 cm1 cm1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db 0 0 0 rst vdd 0 ardelt_integ1
Iib1 ib1 0 pwl(0 0 0.5u 200n)
Xload2 vref vref vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2
Vinp vip 0 pwl(0 0 0.5u 0.6)
Vinn vin 0 pwl(0 0 0.5u 0.6)

.option method=gear reltol=1e-4
.tran 1n 105u 0 5n

.control
save v(vdd) v(strobe) v(rst) v(d) v(db) v(inp) v(inn) i(VCOMP)
run

* MEASUREMENTS
let vsup = v(vdd)[length(v(vdd))-1]
let vh = 0.5*vsup
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* expected D per cycle; cycles under reset are checked by reset_held instead
compose expect values 1 1 1 0 1 0 1 0 1 0 1 1 0
compose judged values 0 0 0 1 1 1 1 1 1 1 0 0 1
compose small values 0 0 0 1 1 1 0 0 1 1 0 0 1

let wrong = 0
let worst = 0
let k = 0
while k lt 13
  let n = k + 1
  let nf = k + 2
  let ts = 0
  let tf = 0
  meas tran ts when v(strobe)=$&vh rise=$&n td=0.6u
  meas tran tf when v(strobe)=$&vh fall=$&nf td=0.6u
  let dend = 0
  meas tran dend find v(d) at=$&tf
  if judged[k] gt 0.5
    let got = dend gt vh
    if got ne expect[k]
      let wrong = wrong + 1
    end
    if small[k] gt 0.5
      * D and DB must both reach their rails; failed crossings count as the whole strobe
      let tdset = tf
      let tdbset = tf
      if expect[k] gt 0.5
        meas tran tdset when v(d)=$&vhi rise=1 from=$&ts
        meas tran tdbset when v(db)=$&vlo fall=1 from=$&ts
      else
        meas tran tdset when v(d)=$&vlo fall=1 from=$&ts
        meas tran tdbset when v(db)=$&vhi rise=1 from=$&ts
      end
      let tlast = (tdset gt tdbset ? tdset : tdbset)
      let tlast = (tlast gt tf ? tf : tlast)
      let tdec = tlast - ts
      let worst = (tdec gt worst ? tdec : worst)
    end
  end
  let k = k + 1
end

* both high at any time point after the ramp
let both = (v(d) gt vh) * (v(db) gt vh) * (time gt 0.6u)
let both_count = mean(both)*length(both)

* D through both reset intervals, after the buffer and latch have acted
let dmin1 = 0
let dmin2 = 0
meas tran dmin1 min v(d) from=0.6u to=25.9375u
meas tran dmin2 min v(d) from=80.845u to=96.25u
let held = (dmin1 gt vh) * (dmin2 gt vh)

meas tran icomp avg i(VCOMP) from=4.9u to=98.65u

let decision_ns = worst*1e9
let supply_na = abs(icomp)*1e9
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"
echo "both_high = $&both_count"
echo "reset_held = $&held"
echo "supply_na = $&supply_na"
.endc
.end
