cowbird channel tail headroom
* ------------------------------------------------------------------------
* headroom.sp
* Tail current lost as the amplifier supply falls
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
* The OTA and the output stage share vdda, 100 mV above the corner's supply
* at first; the bias stays on the corner's supply.
vdd    vdd   0     {vdd}
vdda   vdda  0     {vdd+0.1}
vdota  vdda  vota  0
vdout  vdda  vout  0
vdfb   vdda  vfb   0
vdig   vdig  0     {vdig}
vref   vrefs 0     0.5
rref   vrefs vref  1k

* ---------------------------------------------------------------- code 16, normal state
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
.include normal_state.inc

* ---------------------------------------------------------------- electrodes, at rest
vsigp  sigp  0     0.3
vsign  sign  0     0
.include electrodes.inc

* ---------------------------------------------------------------- channel, by block
xbias  vdd 0 code0 code1 code2 code3 code4 ibiasb  cowbird_bias
vib    ibias ibiasb 0
xota   vota 0 gp gn o1 dn out ibias pbias          cowbird_ota
xout   vout 0 o1 out pbias restore_gn dn           cowbird_output
xfb    inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vfb pbias 0
+      cowbird_feedback
cload  out   0     10p

.control
set num_threads=1
op
let ib = i(vib)*1e6
let tail_hi = (i(vdota) - i(vib))*1e6
echo "op check: ibias uA $&ib gn-gp $&v(gn) $&v(gp) out vref $&v(out) $&v(vref)"

* gates on vref
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

* OTA on the corner's supply
let vlow = v(vdd)
alter vdda dc = $&vlow
op
let tail_lo = (i(vdota) - i(vib))*1e6
let loss = 100*(op1.tail_hi - tail_lo)/op1.tail_hi
echo "op check: tail uA $&op1.tail_hi to $&tail_lo"

* gates on vref
let gp_mv = 1e3*(v(gp) - v(vref))
let gn_mv = 1e3*(v(gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

echo "tail_loss_pct = $&loss"
.endc

.end
