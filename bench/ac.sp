cowbird channel small-signal gain and band edges
* ------------------------------------------------------------------------
* ac.sp
* Channel gain at 10 Hz and both -3 dB edges
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
vref   vrefs 0     0.5
rref   vrefs vref  1k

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
* 300 mV of electrode offset on inp; half the drive on each lead
vsigp  sigp  0     dc 0.3 ac 0.5
vsign  sign  0     dc 0   ac 0.5 180
rep    sigp  inp   51k
cep    sigp  inp   47n
ren    sign  inn   51k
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
let idd_op = -i(vdd)*1e6
echo "op check: idd uA $&idd_op"

* gates on vref
let gp_mv = 1e3*(v(xch.gp) - v(vref))
let gn_mv = 1e3*(v(xch.gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

ac dec 20 1e-5 100k
write ac.raw v(out) v(sigp) v(sign)
let gain = db(v(out)/(v(sigp)-v(sign)))
meas ac gain_db find gain at=10
let edge = gain_db - 3
meas ac f3db_hz when gain=$&edge fall=last
meas ac flow_hz when gain=$&edge rise=1
.endc

.end
