cowbird channel model input-referred noise
* ------------------------------------------------------------------------
* model_noise.sp
* Model input noise, gate transfers and gain
* ------------------------------------------------------------------------

.option gmin=1e-15
.option sparse

* The supplies, code and electrode sections are those of the noise bench.

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
vref   vrefs 0     0.5
rref   vrefs vref  1k noisy=0

* ---------------------------------------------------------------- code 16, normal state
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
rrgp   restore_gp 0 10k
rrgn   restore_gn 0 10k
rsgp   settle_gp  0 10k
rsgn   settle_gn  0 10k

* ---------------------------------------------------------------- electrodes
* one floating source drives the lead pair, so inoise is referred to the
* differential input; the electrode resistors are noiseless
vsig   sigp  sign  dc 0.3 ac 1
vsign  sign  0     0
rep    sigp  inp   51k noisy=0
cep    sigp  inp   47n
ren    sign  inn   51k noisy=0
cen    sign  inn   47n

* ---------------------------------------------------------------- model
.include {card}
nbias  vdd 0 code0 code1 code2 code3 code4 ibias      bias
namp   gp gn out vref restore_gn ibias vdd 0         amp
ngp    gp vref vref restore_gp restore_gn settle_gp settle_gn gate_gp
ngn    gn out  vref restore_gp restore_gn settle_gp settle_gn gate_gn

* ---------------------------------------------------------------- MIM network
xcinp0 gp inp cowbird_feedback_row
xcinp1 gp inp cowbird_feedback_row
xcinp2 gp inp cowbird_feedback_row
xcinp3 gp inp cowbird_feedback_row
xcinp4 gp inp cowbird_feedback_row
xcinp5 gp inp cowbird_feedback_row
xcinp6 gp inp cowbird_feedback_row
xcinp7 gp inp cowbird_feedback_row
xcinp8 gp inp cowbird_feedback_row
xcinp9 gp inp cowbird_feedback_row
xcinn0 gn inn cowbird_feedback_row
xcinn1 gn inn cowbird_feedback_row
xcinn2 gn inn cowbird_feedback_row
xcinn3 gn inn cowbird_feedback_row
xcinn4 gn inn cowbird_feedback_row
xcinn5 gn inn cowbird_feedback_row
xcinn6 gn inn cowbird_feedback_row
xcinn7 gn inn cowbird_feedback_row
xcinn8 gn inn cowbird_feedback_row
xcinn9 gn inn cowbird_feedback_row
xcf    gn out  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfm   gp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cload  out   0     10p

* ---------------------------------------------------------------- gate current injection
iigp   0     gp    dc 0 ac 0
iign   0     gn    dc 0 ac 0

.control
pre_osdi {osdi}
set num_threads=1
op
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "value gp_mv $&gp_mv"
echo "value gn_mv $&gn_mv"
echo "value out_v $&v(out)"
noise v(out,vref) vsig dec 20 0.1 1k
setplot noise1
write model_noise.raw inoise_spectrum

* gain at 10 Hz
ac lin 1 10 10
let gain_error = db((v(out) - v(vref))/(v(sigp) - v(sign))) - 40
echo "value gain_error_db $&gain_error"

* gate transfers, input-referred per unit gate current, on the noise grid
ac dec 20 0.1 1k
let gain = v(out) - v(vref)
set first = $curplot
alter vsig acmag = 0
alter iigp acmag = 1
ac dec 20 0.1 1k
let zout = v(out) - v(vref)
set second = $curplot
alter iigp acmag = 0
alter iign acmag = 1
ac dec 20 0.1 1k
let z_gn = (v(out) - v(vref))/{$first}.gain
let z_gp = {$second}.zout/{$first}.gain
settype impedance z_gp z_gn
write model_gate.raw z_gp z_gn
.endc

.end
