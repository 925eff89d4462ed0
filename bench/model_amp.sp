cowbird OTA and output stage, open loop for the model fit
* ------------------------------------------------------------------------
* model_amp.sp
* Open-loop amplifier runs of the channel model fit
* ------------------------------------------------------------------------

.option gmin=1e-15
.option sparse

* ---------------------------------------------------------------- supplies, code 16
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
roff   off   0     10k

* ---------------------------------------------------------------- amplifier
xbias  vdd 0 code0 code1 code2 code3 code4 ibiasb  cowbird_bias
vib    ibias ibiasb 0
xota   vdd 0 inp inn o1 dn out ibias pbias           cowbird_ota
xout   vdd 0 o1 out pbias off dn                     cowbird_output
cload  out   0     10p
* set to 1 F for the input capacitance, so that o1 holds still as in closed loop
cfreeze o1   0     1e-18

* ---------------------------------------------------------------- input and servo
* out returns to inn through a 1e12 s low-pass, as in the open-loop bench.
* For the swing sweep the servo's gain goes to 0 and vhold holds inn.
vcm    cm    0     dc 0.5 ac 0
vin    inp   cm    dc 0 ac 1
eservo loop  0     out 0 1
vhold  srv   loop  0
rservo srv   inn   1e12
cservo inn   cm    1

.control
set num_threads=1
op
let ibias_ua = 1e6*i(vib)
let offset_uv = 1e6*(v(inn) - v(inp))
let inn_op = v(inn)
set inn_op = "$&inn_op"
echo "value ibias_ua $&ibias_ua"
echo "value offset_uv $&offset_uv"
echo "value out_v $&v(out)"

* open loop
ac dec 10 0.1 10meg
write amp_ac.raw v(out) v(inp) v(cm)
noise v(out) vin dec 10 0.1 100k
setplot noise1
write amp_noise.raw inoise_spectrum

* common-mode gain at the mains frequency
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
write amp_cm.raw v(out) v(cm)
alter @vin[acmag] = 1
alter @vcm[acmag] = 0
ac lin 1 50 50
write amp_dm.raw v(out) v(inp) v(cm)

* input capacitance, differential then common mode
alter cfreeze = 1
ac dec 5 1 1k
write amp_cap_diff.raw i(vin)
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac dec 5 1 1k
write amp_cap_cm.raw i(vin) i(vcm)

* output swing, loop open
alter eservo gain = 0
alter vhold dc = $inn_op
dc vin -1m 1m 100u
write amp_swing.raw v(out)
.endc

.end
