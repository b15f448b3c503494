ardelt first integrator: output step of one cycle with the input shorted by CAL and with the input applied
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
* while the input is sampled and PH2 transfers one sample. The late phases fall 10 ns after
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
Vd d 0 {vdd}
Vdb db 0 0

* CASES
* 20 clocks settle the switched-capacitor common-mode loop from the operating point; then
* clock 20 shorted (CAL high, 0.4 V), clock 21 applied (CAL low, 0.4 V) and clock 22 zero
* input (CAL low, 0 V). CAL and the input change in PH2, with the input switches open.
.param settled = {20*period}
Vcal cal 0 pwl(0 {vdd} {settled + 5.9u} {vdd} {settled + 6u} 0)
Vdifference difference 0 pwl(0 0.4 {settled + period + 5.9u} 0.4 {settled + period + 6u} 0)
Bpositive positive_source 0 V = 0.6 + v(difference)/2
Bnegative negative_source 0 V = 0.6 - v(difference)/2
Rpositive positive_source vinp 50k
Rnegative negative_source vinn 50k

* DEVICE UNDER TEST
Xdut vinp vinn vref outp outn outp outn ib cm cm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db cal 0 0 rst vdd 0 ardelt_integ1

* NEXT STAGE
Xload outp outn vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2

.option method=gear reltol=1e-4
.tran 1n {23*period} 0 20n

.control
run
let x1 = v(outp) - v(outn)
* x1 at the end of PH1 (cleared) and after PH2 has opened, in each case
let clock = 7.8125e-6
let first = 20*clock
let clear1 = first + 3.9e-6
let end1 = first + clock - 5e-9
let clear2 = clear1 + clock
let end2 = end1 + clock
let clear3 = clear2 + clock
let end3 = end2 + clock
meas tran clear1 find x1 at=$&clear1
meas tran end1 find x1 at=$&end1
meas tran clear2 find x1 at=$&clear2
meas tran end2 find x1 at=$&end2
meas tran clear3 find x1 at=$&clear3
meas tran end3 find x1 at=$&end3
let shorted = 1e3*(end1 - clear1)
let applied = 1e3*(end2 - clear2)
let zero = 1e3*(end3 - clear3)
* a1 = Cs1/Ci1 = 250 fF / 750 fF
let expected = 400/3
let short_error = abs(400*(shorted - zero)/(applied - zero))
let gain_error = 100*abs((applied - zero)/expected - 1)
echo "step_shorted_mv = $&shorted"
echo "step_applied_mv = $&applied"
echo "step_zero_mv = $&zero"
echo "short_error_mv = $&short_error"
echo "input_gain_error_pct = $&gain_error"
.endc
.end
