* Test-mode frame from the tester

* Key 101100 and the code, MSB first, one bit a microsecond, with the clock's
* rising edge in mid-bit and tm_latch high around the last edge. Edges take
* 1 ns, as a tester's do. Each source is zero outside its 8 us frame, so
* frames are chained in series on one pin.
.subckt tm_frame clk_out din_out latch_out clk_in din_in latch_in params: start=0 code1=0 code0=1
vclk clk_out clk_in pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd} 5u {vdd}
+ 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd}
+ 8u {vdd} 8.001u 0) td={start}
vdin din_out din_in pwl(0 0 0.001u {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u {vdd} 4u {vdd}
+ 4.001u 0 5u 0 5.001u 0 6u 0 6.001u {vdd*code1} 7u {vdd*code1} 7.001u {vdd*code0} 8u {vdd*code0} 8.001u 0) td={start}
vlatch latch_out latch_in pwl(0 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0) td={start}
.ends tm_frame
