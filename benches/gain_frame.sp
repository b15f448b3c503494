ardelt first integrator: output steps of the gain frame's even and odd cycles against a conversion cycle
.include ../analog/ardelt_sc1.spice
.include ../analog/ardelt_sc2.spice
.include ../analog/ardelt_integ1.spice
.include ../analog/ardelt_ota1.spice

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VREF vref 0 {vref}
Iib ib 0 200n

* PHASES
* Every clock is the first cycle of a frame: RST high and D held at 1, so PH1 clears Ci1
* while the left plates sample and PH2 transfers one sample. The late phases fall 10 ns after
* the early ones, as in the clock generator.
.param period = 7.8125u
Vph1 ph1 0 pulse({vdd} 0 3.871u 1n 1n 3.96u {period})
Vph1b ph1b 0 pulse(0 {vdd} 3.871u 1n 1n 3.96u {period})
Vph1d ph1d 0 pulse({vdd} 0 3.881u 1n 1n 3.955u {period})
Vph1db ph1db 0 pulse(0 {vdd} 3.881u 1n 1n 3.955u {period})
Vph2 ph2 0 pulse(0 {vdd} 3.926u 1n 1n 3.85u {period})
Vph2b ph2b 0 pulse({vdd} 0 3.926u 1n 1n 3.85u {period})
Vph2d ph2d 0 pulse(0 {vdd} 3.931u 1n 1n 3.855u {period})
Vph2db ph2db 0 pulse({vdd} 0 3.931u 1n 1n 3.855u {period})
Vrst rst 0 {vdd}
Vcal cal 0 0
Vd d 0 {vdd}
Vdb db 0 0

* CASES
* 20 clocks of conversion at 0 V settle the common-mode loop; then clock 20 even (GCAL and
* GSEL high), clock 21 odd (GCAL high), clock 22 at 0.4 V and clock 23 at 0 V. The select
* lines and the input change in PH2, with the left-plate switches open, as the logic does.
* -0.4 V stands at the input through the gain frame, so a leak of the input shows in its steps.
.param settled = {20*period}
.param change = 5.9u
Vgcal gcal 0 pwl(0 0 {settled - period + change} 0 {settled - period + change + 0.1u} {vdd}
+ {settled + period + change} {vdd} {settled + period + change + 0.1u} 0)
Vgsel gsel 0 pwl(0 0 {settled - period + change} 0 {settled - period + change + 0.1u} {vdd}
+ {settled + change} {vdd} {settled + change + 0.1u} 0)
Vdifference difference 0 pwl(0 0 {settled - period + change} 0 {settled - period + change + 0.1u} -0.4
+ {settled + period + change} -0.4 {settled + period + change + 0.1u} 0.4
+ {settled + 2*period + change} 0.4 {settled + 2*period + change + 0.1u} 0)
Bpositive positive_source 0 V = 0.6 + v(difference)/2
Bnegative negative_source 0 V = 0.6 - v(difference)/2
Rpositive positive_source vinp 50k
Rnegative negative_source vinn 50k

* DEVICE UNDER TEST
Xdut vinp vinn vref outp outn outp outn ib cm cm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db cal gcal gsel rst vdd 0 ardelt_integ1

* NEXT STAGE
Xload outp outn vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2

.option method=gear reltol=1e-4
.tran 1n {24*period} 0 2n

.control
run
let x1 = v(outp) - v(outn)
* x1 cleared, before PH1 opens the reset, and after PH2 has opened, in each case
let clock = 7.8125e-6
let first = 20*clock
let clear1 = first + 3.86e-6
meas tran reference find v(vref) at=$&first
let end1 = first + clock - 5e-9
let clear2 = clear1 + clock
let end2 = end1 + clock
let clear3 = clear2 + clock
let end3 = end2 + clock
let clear4 = clear3 + clock
let end4 = end3 + clock
meas tran clear1 find x1 at=$&clear1
meas tran end1 find x1 at=$&end1
meas tran clear2 find x1 at=$&clear2
meas tran end2 find x1 at=$&end2
meas tran clear3 find x1 at=$&clear3
meas tran end3 find x1 at=$&end3
meas tran clear4 find x1 at=$&clear4
meas tran end4 find x1 at=$&end4
let even = 1e3*(end1 - clear1)
let odd = 1e3*(end2 - clear2)
let applied = 1e3*(end3 - clear3)
let zero = 1e3*(end4 - clear4)
* a1 = Cs1/Ci1 = 250 fF / 750 fF, and the input step is u = VREF
let expected = 1e3*reference/3
let reference_error = 100*abs((even - odd)/expected - 1)
let odd_offset = abs(400*(odd - zero)/(applied - zero))
let ratio_error = 100*abs((even - odd)/(applied - zero)*0.4/reference - 1)
echo "step_even_mv = $&even"
echo "step_odd_mv = $&odd"
echo "step_applied_mv = $&applied"
echo "step_zero_mv = $&zero"
echo "reference_error_pct = $&reference_error"
echo "odd_offset_mv = $&odd_offset"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
