pseudores: pseudo-resistor elements of cowbird_feedback
* ------------------------------------------------------------------------
* pseudores.sp
* Pseudo-resistor resistance, leakage and gp pull
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- bias
* The hold elements take their current from the OTA's pbias. A kit pfet
* diode of the OTA reference's size stands in for the OTA here.
Vdd    vdd    0     {vdd}
Vdig   vdig   0     {vdig}
Rc0    code0  0     10k
Rc1    code1  0     10k
Rc2    code2  0     10k
Rc3    code3  0     10k
Rc4    code4  vdig  10k
Xbias  vdd 0 code0 code1 code2 code3 code4 pbias cowbird_bias
Xref   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6

* ---------------------------------------------------------------- normal state
Vrst   rst    0     0
Rrgp   rst    restore_gp 10k
Rrgn   rst    restore_gn 10k
Rsgp   rst    settle_gp  10k
Rsgn   rst    settle_gn  10k

* ---------------------------------------------------------------- forced elements
* gp moves against vref. gn stays at the vref voltage and out moves against
* it, as the loop holds gn there in operation.
Vref   vref   0     0.5
Rinp   inp    0     51k
Rinn   inn    0     51k
Vgp    gp     0     0.5
Vgn    gn     0     0.5
Vout   outf   0     0.5
Rout   outf   out   1k
Xdut   inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback

.control
set num_threads=1
set opbad = 0

* ---------------------------------------------------------------- sweep
* At vref exactly, the current into gp is what pulls a floating gp.
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
set igp0 = "$&igp"

alter vgp dc = 0.499
alter vout dc = 0.499
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpm1 = "$&igp"
set ignm1 = "$&ign"

alter vgp dc = 0.501
alter vout dc = 0.501
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpp1 = "$&igp"
set ignp1 = "$&ign"

alter vgp dc = 0.25
alter vout dc = 0.25
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpm250 = "$&igp"
set ignm250 = "$&ign"
echo op check: gp $&v(gp) V out $&v(out) V gn $&v(gn) V vref $&v(vref) V restore $&v(restore_gp) V

alter vgp dc = 0.75
alter vout dc = 0.75
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpp250 = "$&igp"
set ignp250 = "$&ign"
echo op check: gp $&v(gp) V out $&v(out) V gn $&v(gn) V
echo op check: pbias $&v(pbias) V
echo element currents in A at -1 mV +1 mV -0.25 V +0.25 V
echo gp: $igpm1 $igpp1 $igpm250 $igpp250
echo gn: $ignm1 $ignp1 $ignm250 $ignp250

* ---------------------------------------------------------------- figures
* ngspice resolves these currents to about 4e-19 A. A smaller step is taken
* as 1e-18 A, so the resistance then prints as its lower bound.
let dgp = abs($igpp1 - $igpm1)
if dgp < 1e-18
  echo gp step below the current resolution so the resistance is printed as its lower bound
  let dgp = 1e-18
end
let dgn = abs($ignp1 - $ignm1)
if dgn < 1e-18
  echo gn step below the current resolution so the resistance is printed as its lower bound
  let dgn = 1e-18
end
let r0gp = 2e-3 / dgp / 1e9
let r0gn = 2e-3 / dgn / 1e9
compose igp250 values $igpm250 $igpp250
compose ign250 values $ignm250 $ignp250
let i250gp = 100 * vecmax(abs(igp250)) / 3.14e-12
let i250gn = 100 * vecmax(abs(ign250)) / 3.14e-12
let sag = 1e3 * abs($igp0) * 2e-3 / dgp

* A transient fallback leaves charge on the restore nets. No figure is
* printed then, so the run fails.
if $opbad = 0
  echo r0_gp_gohm = $&r0gp
  echo r0_gn_gohm = $&r0gn
  echo i250_gp_pct = $&i250gp
  echo i250_gn_pct = $&i250gn
  echo gp_sag_mv = $&sag
else
  echo op check failed: an operating point fell back to a transient one
end
.endc

.end
