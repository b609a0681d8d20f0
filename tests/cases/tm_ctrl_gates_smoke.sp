tm_ctrl gate netlist smoke test

.param vdd=1.8
.temp 125
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/tm_ctrl_gates.spice

* Supply and controller
vsupply vdd 0 {vdd}
xctrl vdd 0 tm_clk tm_din tm_latch rst_n pd bias_en tm_ctrl

* Tester pins through 1 kOhm
* Eight clocks shift in the IDDQ frame (10110001, MSB first) with tm_latch
* high for the last bit, and then every pin rests.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n 8)
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
vdin din_src 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd}
+ 450n {vdd} 451n 0 750n 0 751n {vdd} 850n {vdd} 851n 0)
vlatch latch_src 0 pwl(0 0 750n 0 751n {vdd} 850n {vdd} 851n 0)
rclk clk_src tm_clk 1k
rrst rst_src rst_n 1k
rdin din_src tm_din 1k
rlatch latch_src tm_latch 1k

.tran 1n 4u

.control
set num_threads=1
save vdd pd bias_en vsupply#branch
run

* Check mode after the frame
meas tran supply find v(vdd) at=1u
meas tran pd_level find v(pd) at=1u
meas tran bias_en_level find v(bias_en) at=1u
let failures = (pd_level lt 0.9 * supply) + (bias_en_level gt 0.1 * supply)
print failures
if failures gt 0
  echo "tm_ctrl did not enter IDDQ mode"
  quit 1
end

* Average static current with every pin at rest
meas tran supply_current avg vsupply#branch from=3u to=4u
let iddq_logic_na = -1e9 * supply_current
print iddq_logic_na
.endc

.end
