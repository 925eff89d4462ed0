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

* ---------------------------------------------------------------- junction noise
* .noise leaves out the zero-biased junctions on the gates, because the
* kit's BSIM4 junctions carry no noise and a diode's 2qI vanishes at zero
* bias. Each gate takes the thermal noise of its own resistor, copied in by
* a current-controlled source so that nothing loads the gate. The resistors
* are set to 1/g in .control, which gives 4kTg, exact in equilibrium.
rjgp   jgp   0      1e12
vjgp   jgp   0      0
fjgp   0     xch.gp vjgp 1
rjgn   jgn   0      1e12
vjgn   jgn   0      0
fjgn   0     xch.gn vjgn 1

* ---------------------------------------------------------------- junction replicas
* The junctions on each gate in the normal state are the n+ drain of the
* gate switch, which the hold element shares, and the p+ drain of the
* pseudo-resistor's gate-side pfet. vrep moves both drains about vref.
* Every source sits on vref. In the channel the pfet's source is the
* pseudo-resistor's inner node, 5 to 10 mV below vref at 70 C. The pfet's
* channel, whose noise .noise already counts, adds up to 16% to its g (fs),
* so the figure errs high.
vrep   rep   vref   0
vrepp  rep   repp   0
vrepn  rep   repn   0
xswrp  repp  0      vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xinrp  repp  repp   vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xswrn  repn  0      vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xinrn  repn  repn   vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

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

* junction conductance at each gate
dc vrep -1m 1m 2m
let g_gp = (i(vrepp)[1] - i(vrepp)[0])/2e-3
let g_gn = (i(vrepn)[1] - i(vrepn)[0])/2e-3
let g_gp_ps = 1e12*g_gp
let g_gn_ps = 1e12*g_gn
echo "g_gp_ps = $&g_gp_ps"
echo "g_gn_ps = $&g_gn_ps"
if g_gp <= 0 or g_gn <= 0
  echo "junction check failed: a replica conductance is not positive, so no noise is simulated"
  quit
end
let r_gp = 1/g_gp
let r_gn = 1/g_gn
alter rjgp = $&r_gp
alter rjgn = $&r_gn

noise v(out,vref) vsig dec 20 0.1 1k
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc

.end
