cowbird channel input-referred noise
* ------------------------------------------------------------------------
* noise.sp
* Channel input noise and gate network admittances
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

* ---------------------------------------------------------------- gate network replica
* .noise counts 1% or less of the gate networks' thermal noise, because the
* kit's junctions and off devices are nearly silent. Every path on a gate
* sits within millivolts of vref, so the current noise at each gate is
* 4kT Re(Y), Y being the admittance of its network. This copy of the
* network, in the normal state on the channel's supply, gives Y from the AC
* current at gp and at gn, driven in turn. Sources hold out, inp and inn
* because the electrode resistors are noiseless here, and every vref pin
* goes to vrefs, an AC ground.
*
* The copy takes its pbias from its own bias core and a kit pfet diode of
* the OTA reference's size, within 1 mV of xch.xlead.pbias at every corner. Tied
* to xch.xlead.pbias, it stalls the op at ss and sf, where every DC method fails
* and the gates settle 0.1 to 0.4 V off vref.
*
* At 27 C and below, Re(Y) above 100 Hz moves by up to 40% with the
* operating point that the solver settles on, but the band figure moves by
* under 2% because the gate term falls as 1/f^2.
vygp   ygp    vrefs  dc 0 ac 0
vygn   ygn    vrefs  dc 0 ac 0
vyout  yout   vrefs  0
vyinp  yinp   0      0.3
vyinn  yinn   0      0
ryrgp  yrgp   0      10k
ryrgn  yrgn   0      10k
rysgp  ysgp   0      10k
rysgn  ysgn   0      10k
xgate  yinp yinn ygp ygn yout vrefs yrgp yrgn ysgp ysgn vdd ypbias 0
+      cowbird_feedback
xybias vdd 0 code0 code1 code2 code3 code4 ypbias cowbird_bias
xyref  ypbias ypbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8
+ ad=46.4 as=46.4 pd=320.6 ps=320.6

* ---------------------------------------------------------------- gate current injection
iigp   0      xch.xlead.gp dc 0 ac 0
iign   0      xch.xlead.gn dc 0 ac 0

.control
set num_threads=1
op
let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))

* At 0 C away from the corners' supplies (ff at 1.1 V, tt and fs at 1.3 V)
* the replica's fA nodes defeat gmin and source stepping, and the op falls
* back to a transient one with the gates 0.1 to 0.4 V under vref. The op is
* then taken again with a shunt of a few aS on every node, under 2 aA at
* 0.5 V, which lets gmin stepping finish. No one value serves every point.
set shunt = 0
foreach trial 1e-18 3e-18 1e-17
  if abs(gp_mv) > 2 or abs(gn_mv) > 2
    option gshunt=$trial
    set shunt = $trial
    op
    let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
    let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))
  end
end
let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
echo "op check: ibias uA $&ibias_op gn-gp $&v(xch.xlead.gn) $&v(xch.xlead.gp) out vref $&v(out) $&v(vref) pbias $&v(xch.xlead.pbias) node shunt $shunt S"

* gates on vref
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end

* replica bias on the channel's
let replica_mv = 1e3*(v(ypbias) - v(xch.xlead.pbias))
echo "replica check: pbias $&replica_mv mV from the channel's"
if abs(replica_mv) > 2
  echo "replica check failed: the replica's pbias is more than 2 mV from the channel's, so no figure is printed"
  quit
end

* amplifier noise
* The spectrum is the plot before the integrated one, whatever the ops
* before it were named.
noise v(out,vref) vsig dec 20 0.1 1k
setplot previous
write noise.raw inoise_spectrum onoise_spectrum

* signal gain and gp admittance
* The replica shares only ideal sources and the code pins with the
* channel, so each run drives one of each. The vectors match those of one
* drive a run to the last digit.
alter vygp acmag = 1
ac dec 20 0.1 1k
let gain = v(out) - v(vref)
let y = -i(vygp)
set first = $curplot

* gp transfer and gn admittance
alter vsig acmag = 0
alter vygp acmag = 0
alter iigp acmag = 1
alter vygn acmag = 1
ac dec 20 0.1 1k
let zout = v(out) - v(vref)
let y = -i(vygn)
set second = $curplot

* gn transfer
alter iigp acmag = 0
alter vygn acmag = 0
alter iign acmag = 1
ac dec 20 0.1 1k
let z_gn = (v(out) - v(vref))/{$first}.gain
let z_gp = {$second}.zout/{$first}.gain
let y_gp = {$first}.y
let y_gn = {$second}.y
settype admittance y_gp y_gn
settype impedance z_gp z_gn
write gate.raw y_gp y_gn z_gp z_gn
.endc

.end
