cowbird channel input-referred noise
* ------------------------------------------------------------------------
* noise.sp
* Channel input-referred noise spectrum
* ------------------------------------------------------------------------

.option gmin=1e-15
* KLU gives wrong .noise results, so the Sparse solver is used here
.option sparse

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

* ---------------------------------------------------------------- channel
.include ../spice/cowbird_channel.spice
xch    vdd 0 inp inn vref out restore_gp restore_gn settle_gp settle_gn
+      code0 code1 code2 code3 code4 cowbird_channel
cload  out   0     10p

.control
set num_threads=1
op
let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
echo "op check: ibias uA $&ibias_op gn-gp $&v(xch.gn) $&v(xch.gp) out vref $&v(out) $&v(vref) pbias $&v(xch.pbias)"

noise v(out,vref) vsig dec 20 0.1 1k
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc

.end
