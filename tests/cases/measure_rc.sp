RC low-pass references for the measurement package

* 1 kOhm and 1 nF give a pole at 159.15 kHz and a time constant of 1 us
vin inp 0 dc 0.2 ac 1 pwl(0 0.2 1u 0.2 1.01u 0.6 11u 0.6 11.01u 0.2)
r1 inp out 1k
c1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Scale the low-pass by ten so that it crosses unity at 1.58 MHz
ac dec 20 1k 100meg
let loopgain = 10*v(out)/v(inp)
wrdata loopgain.txt loopgain

* Step up at 1 us and down at 11 us
tran 20n 21u 0 20n
wrdata step.txt v(inp) v(out)
echo "rise_at = 1e-6" > step.meta
echo "fall_at = 11e-6" >> step.meta
echo "step_v = 0.4" >> step.meta

* Refer the resistor's noise to inp
noise v(out) vin dec 20 1 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
