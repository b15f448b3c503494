ardelt bias: start-up from a VDD ramp, output currents, start-up and supply current
.include ../analog/ardelt_bias.spice

* SUPPLIES
* the loads run from their own copy of the ramp, so VDD carries the bias alone
VDD vdd 0 pwl(0 0 100u {vdd})
VDDL vddl 0 pwl(0 0 100u {vdd})

* DEVICE UNDER TEST
Xdut ib1 ib2 bias_ok vdd 0 ardelt_bias

* LOADS
* PMOS diodes stand in for the OTA bias inputs
Vm1 ib1d ib1 0
Vm2 ib2d ib2 0
Xload1 ib1d ib1d vddl vddl sg13_lv_pmos w=2u l=1u
Xload2 ib2d ib2d vddl vddl sg13_lv_pmos w=2u l=1u
Xlogic ok_b bias_ok vddl 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 0.1u 300u 0 0.2u

.control
save v(vdd) v(bias_ok) i(Vm1) i(Vm2) i(VDD) @n.xdut.xms.nsg13_lv_nmos[ids]
run

* FINAL VALUES
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ib1_end avg i(Vm1) from=290u to=300u
meas tran ib2_end avg i(Vm2) from=290u to=300u
meas tran supply_end avg i(VDD) from=290u to=300u
meas tran startup_end avg @n.xdut.xms.nsg13_lv_nmos[ids] from=290u to=300u
meas tran ok_end avg v(bias_ok) from=290u to=300u

* START TIME
* a failed meas keeps the preset of 1 s, so a run that never starts reports 1e6 us
let t_ok = 1
let t_ib = 1
meas tran t_ok when v(bias_ok)=$&vh rise=last
let ib1_error = abs(i(Vm1) - ib1_end) - 0.1*abs(ib1_end)
meas tran t_ib when ib1_error=0 cross=last
let started = (ok_end gt vh) * (abs(ib1_end) gt 20e-9)
let start = started ? (t_ok gt t_ib ? t_ok : t_ib) : 1
let start_us = start*1e6
let ib1_na = ib1_end*1e9
let ib2_na = ib2_end*1e9
let startup_na = startup_end*1e9
let supply_ua = -supply_end*1e6
echo "start_us = $&start_us"
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "startup_na = $&startup_na"
echo "supply_ua = $&supply_ua"
.endc
.end
