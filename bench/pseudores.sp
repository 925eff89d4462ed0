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
Eout   outf   0     gp 0 1
Rout   outf   out   1k
Xdut   inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias 0
+      cowbird_feedback

.control
set num_threads=1
set opbad = 0

* ---------------------------------------------------------------- sweep
* DC sweeps from vref down to 0.25 V and up to 0.75 V in 5 mV steps, out
* following gp, so each point starts from its neighbour's solution.
op
if abs(v(restore_gp)) > 1e-9
  set opbad = 1
end
echo op check: gp $&v(gp) V out $&v(out) V gn $&v(gn) V vref $&v(vref) V pbias $&v(pbias) V
let igp = i(vgp)
set igp0 = "$&igp"

dc vgp 0.5 0.25 -5m
let igp = i(vgp)
let ign = i(vgn)
let sweep = v(gp)
if abs(sweep[50] - 0.25) > 1e-6
  set opbad = 1
end
let point = igp[2]
set igpm10 = "$&point"
let point = ign[2]
set ignm10 = "$&point"
let point = igp[50]
set igpm250 = "$&point"
let point = ign[50]
set ignm250 = "$&point"

dc vgp 0.5 0.75 5m
let igp = i(vgp)
let ign = i(vgn)
let sweep = v(gp)
if abs(sweep[50] - 0.75) > 1e-6
  set opbad = 1
end
let point = igp[2]
set igpp10 = "$&point"
let point = ign[2]
set ignp10 = "$&point"
let point = igp[50]
set igpp250 = "$&point"
let point = ign[50]
set ignp250 = "$&point"
echo element currents in A at -10 mV +10 mV -0.25 V +0.25 V
echo gp: $igpm10 $igpp10 $igpm250 $igpp250
echo gn: $ignm10 $ignp10 $ignm250 $ignp250

* ---------------------------------------------------------------- figures
* The resistance is taken over plus and minus 10 mV, where the elements
* are still linear, because at 0 C the currents at 1 mV are near ngspice's
* resolution. A step under 1e-18 A is taken as 1e-18 A, so the resistance
* then prints as its lower bound.
let dgp = abs($igpp10 - $igpm10)
if dgp < 1e-18
  echo gp step below the current resolution so the resistance is printed as its lower bound
  let dgp = 1e-18
end
let dgn = abs($ignp10 - $ignm10)
if dgn < 1e-18
  echo gn step below the current resolution so the resistance is printed as its lower bound
  let dgn = 1e-18
end
let r0gp = 20e-3 / dgp / 1e9
let r0gn = 20e-3 / dgn / 1e9
compose igp250 values $igpm250 $igpp250
compose ign250 values $ignm250 $ignp250
let i250gp = 100 * vecmax(abs(igp250)) / 3.14e-12
let i250gn = 100 * vecmax(abs(ign250)) / 3.14e-12
let sag = 1e3 * abs($igp0) * 20e-3 / dgp

* A transient fallback leaves charge on the restore nets, and a sweep
* that stops short of its end reads the wrong points. No figure is printed
* then, so the run fails.
if $opbad = 0
  echo r0_gp_gohm = $&r0gp
  echo r0_gn_gohm = $&r0gn
  echo i250_gp_pct = $&i250gp
  echo i250_gn_pct = $&i250gn
  echo gp_sag_mv = $&sag
else
  echo op check failed: a transient fallback or a sweep off its points
end
.endc

.end
