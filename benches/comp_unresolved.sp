ardelt comparator: a 10 uV or tied input keeps D or moves it cleanly, never D = DB = 1
.include ../analog/ardelt_comp.spice
.include ../analog/ardelt_clkgen.spice
.include ../analog/ardelt_sc1.spice
.include ../analog/ardelt_ota1.spice
.include ../analog/ardelt_integ1.spice
.include ../analog/ardelt_sc2.spice

* SUPPLIES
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
* high for cycle 0 only
Vrst rstsrc 0 pwl(0 0 0.5u {vdd} 10.3125u {vdd} 10.3325u 0)
Rrst rstsrc rstdrv 1k
Xrstbuf rst rstdrv vdd 0 sg13g2_buf_1

* INPUTS
* Each small input follows a large one of the opposite sign, so D is known before it:
* cycles 0 to 9 take -0.4 V, -0.4 V, +10 uV, +0.4 V, -10 uV, -0.4 V, 0, +0.4 V, 0, -0.4 V.
.param c0=-0.4 c1=-0.4 c2=10u c3=0.4 c4=-10u c5=-0.4 c6=0 c7=0.4 c8=0 c9=-0.4
.param t0=2.5u per=7.8125u tr=20n
.func change(k) {t0+k*per}
Vdiff diff 0 pwl(0 0 0.5u {c0}
+ {change(1)} {c0} {change(1)+tr} {c1} {change(2)} {c1} {change(2)+tr} {c2}
+ {change(3)} {c2} {change(3)+tr} {c3} {change(4)} {c3} {change(4)+tr} {c4}
+ {change(5)} {c4} {change(5)+tr} {c5} {change(6)} {c5} {change(6)+tr} {c6}
+ {change(7)} {c6} {change(7)+tr} {c7} {change(8)} {c7} {change(8)+tr} {c8}
+ {change(9)} {c8} {change(9)+tr} {c9})
Binp insrcp 0 v = v(vref) + 0.5*v(diff)
Binn insrcn 0 v = v(vref) - 0.5*v(diff)
Rinp insrcp inp 10k
Rinn insrcn inn 10k

* DEVICE UNDER TEST
Xdut inp inn strobe rst d db vddcomp 0 ardelt_comp

* REAL LOADS
Xload1 vip vin vref o1p o1n o1p o1n ib1 cm1 cm1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db 0 0 0 rst vdd 0 ardelt_integ1
Iib1 ib1 0 pwl(0 0 0.5u 200n)
Xload2 vref vref vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2
Vinp vip 0 pwl(0 0 0.5u 0.6)
Vinn vin 0 pwl(0 0 0.5u 0.6)

.option method=gear reltol=1e-4
.tran 1n 80u 0 5n

.control
save v(vdd) v(strobe) v(d) v(db)
run

* MEASUREMENTS
let vsup = v(vdd)[length(v(vdd))-1]
let vh = 0.5*vsup
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* small-input cycles, and which of them are the 10 uV ones
compose cycles values 2 4 6 8
compose timed values 1 1 0 0

let kept = 1
let worst = 0
let j = 0
while j lt 4
  let k = cycles[j]
  let n = k + 1
  let nf = k + 2
  let nn = k + 2
  let ts = 0
  let tf = 0
  let tnext = 0
  meas tran ts when v(strobe)=$&vh rise=$&n td=0.6u
  meas tran tf when v(strobe)=$&vh fall=$&nf td=0.6u
  meas tran tnext when v(strobe)=$&vh rise=$&nn td=0.6u
  let tend = tnext - 10e-9
  let dstart = 0
  meas tran dstart find v(d) at=$&ts
  let before = dstart gt vh

  * crossings of D and DB between this strobe and the next; failures leave the sentinel
  let dcross1 = -1
  let dcross2 = -1
  let dbcross1 = -1
  let dbcross2 = -1
  meas tran dcross1 when v(d)=$&vh cross=1 from=$&ts to=$&tend
  meas tran dcross2 when v(d)=$&vh cross=2 from=$&ts to=$&tend
  meas tran dbcross1 when v(db)=$&vh cross=1 from=$&ts to=$&tend
  meas tran dbcross2 when v(db)=$&vh cross=2 from=$&ts to=$&tend
  let dmin = 0
  let dmax = 0
  let dbmin = 0
  let dbmax = 0
  meas tran dmin min v(d) from=$&ts to=$&tend
  meas tran dmax max v(d) from=$&ts to=$&tend
  meas tran dbmin min v(db) from=$&ts to=$&tend
  meas tran dbmax max v(db) from=$&ts to=$&tend
  let dfin = 0
  let dbfin = 0
  meas tran dfin find v(d) at=$&tend
  meas tran dbfin find v(db) at=$&tend

  * kept: D and DB stay within 10 % of their rails; clean: each crosses once and ends on a rail
  let dswing = dmax - dmin
  let dbswing = dbmax - dbmin
  let stayed = (dswing lt vlo) * (dbswing lt vlo) * (dcross1 lt 0)
  let once = (dcross1 gt 0) * (dcross2 lt 0) * (dbcross1 gt 0) * (dbcross2 lt 0)
  let railed = abs(dfin - dbfin) gt 0.9*vsup
  let clean = once * railed
  let good = (stayed + clean) gt 0.5
  let kept = kept * good

  * settling time of a 10 uV decision; an unchanged D counts as the whole strobe
  if timed[j] gt 0.5
    let tdec = tf - ts
    if once gt 0.5
      let tdset = tf
      let tdbset = tf
      if before gt 0.5
        meas tran tdset when v(d)=$&vlo fall=1 from=$&ts
        meas tran tdbset when v(db)=$&vhi rise=1 from=$&ts
      else
        meas tran tdset when v(d)=$&vhi rise=1 from=$&ts
        meas tran tdbset when v(db)=$&vlo fall=1 from=$&ts
      end
      let tlast = (tdset gt tdbset ? tdset : tdbset)
      let tdec = (tlast gt tf ? tf : tlast) - ts
    end
    let worst = (tdec gt worst ? tdec : worst)
  end
  let j = j + 1
end

* both high at any time point after the ramp
let both = (v(d) gt vh) * (v(db) gt vh) * (time gt 0.6u)
let both_count = mean(both)*length(both)

let decision_ns = worst*1e9
echo "both_high = $&both_count"
echo "kept_previous = $&kept"
echo "decision_ns = $&decision_ns"
.endc
.end
