* cesloadbuffer model loop gain and noise
* Run from the model bench's folder, which holds the compiled model and the
* parameters characterised in the same run.
.include model_params.sp
.param vcm=0.4 cload=1n

.model buffer cesloadbuffer gm1={gm1} r1={r1} cp1={cp1} itail={itail} f_mirror={f_mirror}
+ gm2={gm2} r2={r2} cp2={cp2} gm3={gm3} gmf2={gmf2} r3={r3} cp3={cp3}
+ cm1={cm1} gm4={gm4} r4={r4} cp4={cp4} cm2={cm2}
+ sv_white={sv_white} sv_flicker={sv_flicker}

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
