* Test-mode frame from the tester

* Key 101100 and the code, MSB first, one bit a microsecond, with the clock's
* rising edge in mid-bit and tm_latch high around the last edge. Each source
* is zero outside its 8 us frame, so frames are chained in series on one pin.
.subckt tm_frame clk_out din_out latch_out clk_in din_in latch_in params: start=0 code1=0 code0=1
vclk clk_out clk_in pwl(0 0 0.5u 0 0.505u {vdd} 1u {vdd} 1.005u 0 1.5u 0 1.505u {vdd} 2u {vdd} 2.005u 0
+ 2.5u 0 2.505u {vdd} 3u {vdd} 3.005u 0 3.5u 0 3.505u {vdd} 4u {vdd} 4.005u 0 4.5u 0 4.505u {vdd} 5u {vdd}
+ 5.005u 0 5.5u 0 5.505u {vdd} 6u {vdd} 6.005u 0 6.5u 0 6.505u {vdd} 7u {vdd} 7.005u 0 7.5u 0 7.505u {vdd}
+ 8u {vdd} 8.005u 0) td={start}
vdin din_out din_in pwl(0 0 0.005u {vdd} 1u {vdd} 1.005u 0 2u 0 2.005u {vdd} 3u {vdd} 3.005u {vdd} 4u {vdd}
+ 4.005u 0 5u 0 5.005u 0 6u 0 6.005u {vdd*code1} 7u {vdd*code1} 7.005u {vdd*code0} 8u {vdd*code0} 8.005u 0) td={start}
vlatch latch_out latch_in pwl(0 0 7u 0 7.005u {vdd} 8u {vdd} 8.005u 0) td={start}
.ends tm_frame
