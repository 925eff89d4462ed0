cowbird feedback network elements for the model fit
* ------------------------------------------------------------------------
* model_gate.sp
* DC conductances of the gate networks, each state
* ------------------------------------------------------------------------

.option gmin=1e-15
* A shunt of 1e-18 S on every node lets gmin stepping settle the fA nodes
* inside the network at ss and 0 C, where the op can otherwise end in a
* transient one. It moves the gate conductances by under 0.1%.
.option gshunt=1e-18

* ---------------------------------------------------------------- supplies, code 16
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k

* ---------------------------------------------------------------- bias
* A kit pfet diode of the OTA reference's size stands in for the OTA, as in
* the element bench.
xbias  vdd 0 code0 code1 code2 code3 code4 pbias  cowbird_bias
xref   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6

* ---------------------------------------------------------------- network
* Sources hold the inputs, the gates and out, so that each conductance is
* read at one terminal with every other one at a fixed voltage.
vrgp   restore_gp 0 0
vrgn   restore_gn 0 0
vsgp   settle_gp  0 0
vsgn   settle_gn  0 0
vref   vref  0     0.5
vinp   inp   0     0
vinn   inn   0     0
vgp    gp    0     0.5
vgn    gn    0     0.5
vout   out   0     0.5
xfb    inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback

.control
set num_threads=1
op
let leak_gp = -1e15*i(vgp)
let leak_gn = -1e15*i(vgn)
echo "value pbias_v $&v(pbias)"
echo "value leak_gp_fa $&leak_gp"
echo "value leak_gn_fa $&leak_gn"

* A gate's conductance is the slope of its DC current over 1 mV either
* side of vref. The element between gn and out is swept over 10 mV either
* side, as in the pseudo-resistor bench, because its current at 1 mV is
* near the solver's resolution when cold.

* ---------------------------------------------------------------- normal state
dc vgp 0.499 0.501 1m
if length(i(vgp)) <> 3
  echo "sweep check failed: normal gp"
end
let g = 1e12*(i(vgp)[0] - i(vgp)[2])/2e-3
echo "value g_normal_gp_ps $&g"

dc vgn 0.499 0.501 1m
if length(i(vgn)) <> 3
  echo "sweep check failed: normal gn"
end
let g = 1e12*(i(vgn)[0] - i(vgn)[2])/2e-3
echo "value g_normal_gn_ps $&g"

dc vout 0.49 0.51 1m
if length(i(vgn)) <> 21
  echo "sweep check failed: normal out"
end
let g = 1e12*(i(vgn)[20] - i(vgn)[0])/20e-3
echo "value g_normal_out_ps $&g"

* ---------------------------------------------------------------- input settle
alter vrgn dc = {vdig}
alter vsgp dc = {vdig}
dc vgp 0.499 0.501 1m
if length(i(vgp)) <> 3
  echo "sweep check failed: input gp"
end
let g = 1e12*(i(vgp)[0] - i(vgp)[2])/2e-3
echo "value g_input_gp_ps $&g"

dc vgn 0.499 0.501 1m
if length(i(vgn)) <> 3
  echo "sweep check failed: input gn"
end
let g = 1e12*(i(vgn)[0] - i(vgn)[2])/2e-3
echo "value g_input_gn_ps $&g"

* ---------------------------------------------------------------- output settle
alter vrgn dc = 0
alter vsgp dc = 0
alter vsgn dc = {vdig}
dc vgp 0.499 0.501 1m
if length(i(vgp)) <> 3
  echo "sweep check failed: output gp"
end
let g = 1e12*(i(vgp)[0] - i(vgp)[2])/2e-3
echo "value g_output_gp_ps $&g"

dc vout 0.49 0.51 1m
if length(i(vgn)) <> 21
  echo "sweep check failed: output out"
end
let g = 1e12*(i(vgn)[20] - i(vgn)[0])/20e-3
echo "value g_output_out_ps $&g"
.endc

.end
