* cesloadbuffer model loop gain and noise
* Run from the model bench's folder, which holds the compiled model and the
* model card (buffer) characterised in the same run.
.include model_params.sp
.param vcm=0.4 cload=1n

* input and load as on the transistors
vin vin 0 dc {vcm} ac 0
rin vin inp 50
nbuffer inp inn out 0 buffer
vbreak inn out dc 0 ac 1
cl out 0 {cload}
rl out 0 25k

.control
pre_osdi cesloadbuffer.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7

* Break the loop at inn
ac dec 40 10 1e9
let loopgain = -v(out) / v(inn)
wrdata model_loopgain.txt loopgain

* Close it for the input noise
alter vbreak acmag=0
alter vin acmag=1
noise v(out) vin dec 20 1 1e6
setplot previous
let vn = inoise_spectrum
wrdata model_noise.txt vn
.endc
.end
