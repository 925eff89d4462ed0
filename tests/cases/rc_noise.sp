rc_noise: 1 kOhm and 1 uF low-pass for the noise integration test
* ------------------------------------------------------------------------
* rc_noise.sp
* Reference spectrum for the noise integration test
* ------------------------------------------------------------------------

v1  in  0    dc 0 ac 1
r1  in  out  1k
c1  out 0    1u

.control
set num_threads=1
set numdgt=10
noise v(out) v1 dec 3 10 10k
setplot noise1
print frequency onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
