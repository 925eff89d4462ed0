cowbird channel loop gain and phase margin
* ------------------------------------------------------------------------
* loop.sp
* Loop gain by double injection at the output
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
rrgp   restore_gp 0 10k
rrgn   restore_gn 0 10k
rsgp   settle_gp  0 10k
vsgn   sgnd  0     0
rsgn   sgnd  settle_gn 10k

* ---------------------------------------------------------------- electrodes
vsigp  sigp  0     0.3
vsign  sign  0     0
.include electrodes.inc

* ---------------------------------------------------------------- channel, opened at out
* The probe sits between the output stage and the feedback network, so the
* Cc loop inside the amplifier stays closed.
xbias  vdd 0 code0 code1 code2 code3 code4 ibiasb  cowbird_bias
vib    ibias ibiasb 0
xota   vdd 0 gp gn o1 dn out ibias pbias           cowbird_ota
xout   vdd 0 o1 out pbias restore_gn dn            cowbird_output
xfb    inp inn gp gn fbo vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback
cload  out   0     10p
vinj   fbo   out   dc 0 ac 1
iinj   0     fbo   dc 0 ac 0

.control
set num_threads=1
op
let ibias_op = 1e6*i(vib)
echo "op check: ibias uA $&ibias_op gn-gp $&v(gn) $&v(gp) out vref $&v(out) $&v(vref)"

* gates on vref
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

* Output settle is checked here as well, before any analysis, so that a
* failed check in either state leaves no figure.
let vhigh = v(vdig)
set vhigh = "$&vhigh"
alter vsgn dc = $vhigh
op
echo "op check: settle_gn $&v(settle_gn) gn-gp $&v(gn) $&v(gp) out vref $&v(out) $&v(vref)"

* gates on vref
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end
alter vsgn dc = 0

* voltage, then current injection, normal state
ac dec 20 1 100meg
let tv = -v(out)/v(fbo)
set vplot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let ti = i(vinj)/(1 - i(vinj))
let loopgain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(loopgain)
let tph = 180/pi*cph(loopgain)
meas ac fc_hz when tdb=0 fall=1
meas ac phase_fc find tph at=fc_hz
let pm = 180 + phase_fc
echo "pm_deg = $&pm"

* the same in output settle
alter vsgn dc = $vhigh
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1 100meg
let tv = -v(out)/v(fbo)
set vplot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let ti = i(vinj)/(1 - i(vinj))
let loopgain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tdb = db(loopgain)
let tph = 180/pi*cph(loopgain)
meas ac fc_settle_hz when tdb=0 fall=1
meas ac phase_settle_fc find tph at=fc_settle_hz
let pmr = 180 + phase_settle_fc
echo "pm_settle_deg = $&pmr"
.endc

.end
