cowbird OTA core open-loop gain
* ------------------------------------------------------------------------
* ota_open.sp
* Open-loop DC gain and unity-gain frequency of the OTA core, with its real
* bias, its real load (the output stage and 10 pF) and a DC servo
* ------------------------------------------------------------------------

.option gmin=1e-15

* The bias and the output stage are simulated from their schematics; the OTA
* is the configuration's cell (schematic or extracted layout).
.include ../spice/cowbird_bias.spice
.include ../spice/cowbird_output.spice

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}

* ---------------------------------------------------------------- code 16, output stage on
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
roff   off   0     10k

* ---------------------------------------------------------------- bias, probed
xbias  vdd 0 code0 code1 code2 code3 code4 ibiasb  cowbird_bias
vib    ibias ibiasb 0

* ---------------------------------------------------------------- OTA and its load
xota   vdd 0 inp inn o1 dn out ibias pbias           cowbird_ota
xout   vdd 0 o1 out pbias off dn                     cowbird_output
cload  out   0     10p

* ---------------------------------------------------------------- input and servo
* inp holds the 0.5 V common mode and takes the signal. out returns to inn
* through a 1e12 s low-pass, so out sits at 0.5 V plus the offset at DC, and
* the loop gain at 1 Hz is about 1e-8: the gain read there is open loop.
vcm    cm    0     0.5
vin    inp   cm    dc 0 ac 1
rservo out   inn   1e12
cservo inn   0     1

.control
set num_threads=1
op
let ib = i(vib)*1e6
echo "op check: ibias uA $&ib o1 $&v(o1) out $&v(out) inn $&v(inn)"

ac dec 20 0.1 100meg
let gain = db(v(out)/v(inp,cm))
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0 fall=1
.endc

.end
