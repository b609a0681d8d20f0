* cesloadbuffer model at one load
* Run from a sweep folder, which holds the compiled model and the model card
* (buffer) of one corner.
.include model_params.sp
.param vcm=0.4 cload=1n

* Loop broken at the sense pin
vloop loop_in 0 dc {vcm} ac 0
rloop loop_in loop_inp 50
nloop loop_inp loop_inn loop_out 0 buffer
vbreak loop_inn loop_out dc 0 ac 1
cl_loop loop_out 0 {cload}
rl_loop loop_out 0 25k

* Follower for the 0.2 to 0.6 V steps, through 50 Ohm with 10 ns edges
vin vin 0 pwl(0 0.2 2u 0.2 2.01u 0.6 12u 0.6 12.01u 0.2)
rin vin inp 50
nstep inp out out 0 buffer
cl out 0 {cload}
rl out 0 25k

.control
pre_osdi cesloadbuffer.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7

* Loop gain
ac dec 40 10 1e9
let loopgain = -v(loop_out) / v(loop_inn)
wrdata loopgain.txt loopgain

* Step response
tran 5n 25u 0 5n
wrdata step.txt v(inp) v(out)
echo "rise_at = 2e-6" > step.meta
echo "fall_at = 12e-6" >> step.meta
echo "step_v = 0.4" >> step.meta

* Input noise with the loop closed
alter vbreak acmag=0
alter vloop acmag=1
noise v(loop_out) vloop dec 20 1 1e6
setplot previous
let vn = inoise_spectrum
wrdata noise.txt vn
.endc
.end
