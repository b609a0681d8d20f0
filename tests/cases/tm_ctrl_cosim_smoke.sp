tm_ctrl co-simulation smoke test

.param vdd=1.8
.include ../../benches/tm_ctrl_cosim.inc

* Supply and controller
vsupply vdd 0 {vdd}
xctrl vdd 0 tm_clk tm_din tm_latch rst_n pd bias_en tm_ctrl

* Tester pins through 1 kOhm
* Frames are IDDQ (10110001), bias (10110010) and a wrong key with the IDDQ
* code (10100001), MSB first, with tm_latch high for each last bit.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 60n 0 61n {vdd})
vdin din_src 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd}
+ 450n {vdd} 451n 0 750n 0 751n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd}
+ 1250n {vdd} 1251n 0 1450n 0 1451n {vdd} 1550n {vdd} 1551n 0 1650n 0 1651n {vdd}
+ 1750n {vdd} 1751n 0 1850n 0 1851n {vdd} 1950n {vdd} 1951n 0 2350n 0 2351n {vdd}
+ 2450n {vdd} 2451n 0)
vlatch latch_src 0 pwl(0 0 750n 0 751n {vdd} 850n {vdd} 851n 0 1550n 0 1551n {vdd}
+ 1650n {vdd} 1651n 0 2350n 0 2351n {vdd} 2450n {vdd} 2451n 0)
rclk clk_src tm_clk 1k
rrst rst_src rst_n 1k
rdin din_src tm_din 1k
rlatch latch_src tm_latch 1k

.tran 1n 2600n

.control
set num_threads=1
save vdd pd bias_en
run

* Sample outputs after reset and after each frame
meas tran pd_reset find v(pd) at=90n
meas tran bias_en_reset find v(bias_en) at=90n
meas tran pd_iddq find v(pd) at=1580n
meas tran bias_en_iddq find v(bias_en) at=1580n
meas tran pd_bias find v(pd) at=2380n
meas tran bias_en_bias find v(bias_en) at=2380n
meas tran pd_wrong_key find v(pd) at=2580n
meas tran bias_en_wrong_key find v(bias_en) at=2580n

* Compare with expected levels
meas tran supply find v(vdd) at=90n
let high = 0.9 * supply
let low = 0.1 * supply
let failures = (pd_reset gt low) + (bias_en_reset gt low)
let failures = failures + (pd_iddq lt high) + (bias_en_iddq gt low)
let failures = failures + (pd_bias gt low) + (bias_en_bias lt high)
let failures = failures + (pd_wrong_key gt low) + (bias_en_wrong_key gt low)
print pd_reset bias_en_reset pd_iddq bias_en_iddq
print pd_bias bias_en_bias pd_wrong_key bias_en_wrong_key
print failures
if failures gt 0
  quit 1
end
.endc

.end
