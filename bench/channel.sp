cowbird channel full-swing transient
* ------------------------------------------------------------------------
* channel.sp
* 5 mVpp at 20 Hz on offset and mains common mode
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
* 2.5 mVpp on each lead in antiphase (5 mVpp differential), 300 mV offset
* on inp, and 100 mVpp of 50 Hz common mode on both leads
vcm    cm    0     dc 0 sin(0 50m 50)
vsigp  sigp  cm    dc 0.3 sin(0 1.25m 20)
vsign  sign  cm    dc 0   sin(0 -1.25m 20)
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

* gates on vref
let gp_mv = 1e3*(v(xch.gp) - v(vref))
let gn_mv = 1e3*(v(xch.gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

* The step is capped at 20 us, so the MHz poles inside the amplifier do not
* set the step count. The spectrum is taken from 0.2 to 0.3 s. By 0.2 s the
* baseline's start-up step has decayed to a slow ramp at every corner, and
* the spectrum removes that ramp.
tran 20u 0.3 0 20u
write channel.raw v(out) v(vref) v(sigp) v(sign)
.endc

.end
