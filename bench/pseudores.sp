pseudores: pseudo-resistor elements of cowbird_feedback
* ------------------------------------------------------------------------
* pseudores.sp
* Pseudo-resistor resistance, leakage and gp pull
* ------------------------------------------------------------------------

* gmin sits across every junction. At 0 C its 0.5 fA across the well diode
* on gp outweighs the junctions and sets gp_sag_mv. At 1e-18 S the 0 C
* operating point fails, so 1e-15 S is kept.
.option gmin=1e-15

* ---------------------------------------------------------------- forced elements
* gp moves against vref. gn stays at the vref voltage and out moves against
* it, as the loop holds gn there in operation.
Vref   vref   0     0.5
Rinp   inp    0     51k
Rinn   inn    0     51k
Vrst   rst    0     0
Rrst   rst    restore 10k
Vgp    gp     0     0.5
Vgn    gn     0     0.5
Vout   outf   0     0.5
Rout   outf   out   1k
Xdut   inp inn gp gn out vref restore 0 cowbird_feedback

* ---------------------------------------------------------------- floating gp
* gp and gn are held only by their elements and the input capacitors.
Rinp2  inp2   0     51k
Rinn2  inn2   0     51k
Rrst2  rst    restore2 10k
Vout2  outf2  0     0.5
Rout2  outf2  out2  1k
Xfloat inp2 inn2 gp2 gn2 out2 vref restore2 0 cowbird_feedback

.control
set num_threads=1
set opbad = 0

* ---------------------------------------------------------------- sweep
alter vgp dc = 0.499
alter vout dc = 0.499
op
if abs(v(restore)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpm1 = "$&igp"
set ignm1 = "$&ign"

alter vgp dc = 0.501
alter vout dc = 0.501
op
if abs(v(restore)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpp1 = "$&igp"
set ignp1 = "$&ign"

alter vgp dc = 0.25
alter vout dc = 0.25
op
if abs(v(restore)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpm250 = "$&igp"
set ignm250 = "$&ign"
echo op check: gp $&v(gp) V out $&v(out) V gn $&v(gn) V vref $&v(vref) V restore $&v(restore) V

alter vgp dc = 0.75
alter vout dc = 0.75
op
if abs(v(restore)) > 1e-9
  set opbad = 1
end
let igp = i(vgp)
let ign = i(vgn)
set igpp250 = "$&igp"
set ignp250 = "$&ign"
echo op check: gp $&v(gp) V out $&v(out) V gn $&v(gn) V
echo op check: floating gp2 $&v(gp2) V gn2 $&v(gn2) V restore2 $&v(restore2) V
if abs(v(restore2)) > 1e-9
  set opbad = 1
end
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
let sag = 1e3 * abs(v(gp2) - v(vref))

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
