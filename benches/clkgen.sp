ardelt clock generator: phase widths, non-overlap and early-to-late spacing
.include ../analog/ardelt_clkgen.spice
.include ../analog/ardelt_sc1.spice
.include ../analog/ardelt_ota1.spice
.include ../analog/ardelt_integ1.spice
.include ../analog/ardelt_sc2.spice

* SUPPLIES
* ramped, since at ss the operating point at full supply fails gmin and source stepping
VDD vdd 0 pwl(0 0 0.5u {vdd})
* the first integrator has its own source, so that OTA1 stays out of the measured current
VINTEGRATOR vddintegrator 0 pwl(0 0 0.5u {vdd})
VREF vref 0 {vref}

* CLOCK THROUGH A KIT INVERTER
Vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 3.9042u 7.8125u)
Rclk clksrc clkdrv 1k
Xclkbuf clk clkdrv vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
Xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe ckl vdd 0 ardelt_clkgen

* REAL LOADS
* The first integrator as the whole converter holds it, reset in each PH1 so that it stays in
* range with D held; the second network's summing nodes held at VREF, as OTA2 holds them.
Xload1 vip vin vref o1p o1n o1p o1n ib1 cm1 cm1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db 0 0 0 vddintegrator vddintegrator 0 ardelt_integ1
Iib1 ib1 0 200n
Xload2 vip vin vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db 0 vdd 0 ardelt_sc2
Vinp vip 0 0.6
Vinn vin 0 0.6
Vd d 0 {vdd}
Vdb db 0 0
Cstrobe strobe 0 10f

.option method=gear reltol=1e-4
.tran 0.5n 33u 0 2n

.control
save v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(strobe) v(ckl) i(VDD)
run

* MEASUREMENTS
* edges after the first whole period
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ph1_rise when v(ph1)=$&vh rise=1 td=12u
meas tran ph1_fall when v(ph1)=$&vh fall=1 td=16u
meas tran ph1d_fall when v(ph1d)=$&vh fall=1 td=16u
meas tran ph2_rise when v(ph2)=$&vh rise=1 td=16u
meas tran ph2_fall when v(ph2)=$&vh fall=1 td=12u
meas tran ph2_rise2 when v(ph2)=$&vh rise=1 td=8.5u
meas tran ph2d_fall when v(ph2d)=$&vh fall=1 td=12u
meas tran strobe_fall when v(strobe)=$&vh fall=1 td=16u
meas tran ckl_rise when v(ckl)=$&vh rise=1 td=16u
meas tran supply avg i(VDD) from=8.8125u to=32.25u
let gap12 = ph2_rise - ph1d_fall
let gap21 = ph1_rise - ph2d_fall
let width1 = ph1_fall - ph1_rise
let width2 = ph2_fall - ph2_rise2
let late1 = ph1d_fall - ph1_fall
let late2 = ph2d_fall - ph2_fall
let nonoverlap_min = (gap12 lt gap21 ? gap12 : gap21)*1e9
let nonoverlap_max = (gap12 gt gap21 ? gap12 : gap21)*1e9
let phase_min = (width1 lt width2 ? width1 : width2)*1e6
let early_late_min = (late1 lt late2 ? late1 : late2)*1e9
let strobe_lead = (ckl_rise - strobe_fall)*1e9
let supply_na = abs(supply)*1e9
echo "nonoverlap_min_ns = $&nonoverlap_min"
echo "nonoverlap_max_ns = $&nonoverlap_max"
echo "phase_min_us = $&phase_min"
echo "early_late_min_ns = $&early_late_min"
echo "strobe_to_ckl_ns = $&strobe_lead"
echo "supply_na = $&supply_na"
.endc
.end
