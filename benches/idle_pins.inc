* Tester pins at rest

* Hold the controller in reset, which is normal mode, and load the tester pin.
rrst rst_n 0 1k
rclk tm_clk 0 1k
rdin tm_din 0 1k
rlat tm_latch 0 1k
vtp tp 0 0.9
rtp tp ibias_tp 1k
