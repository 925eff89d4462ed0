* ------------------------------------------------------------------------
* cowbird_feedback.spice
* Capacitive feedback, pseudo-resistors, restore and settle paths
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- unit row
* Ten 200 fF units in parallel. The kit's c0 is the top plate (capm) and
* c1 the bottom plate (metal3), as Magic extracts the generated cell.
.subckt cowbird_feedback_row top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ kit adds 0.15 um, 10 um square at 2 fF/um2
X1 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X2 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X3 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X4 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X5 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X6 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X7 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X8 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
X9 top bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends cowbird_feedback_row

* ---------------------------------------------------------------- switch gate
* Turns the gate's one switch on in restore or in settle. Each pfet passes
* the control pin that is high, so the gate swings to the full vdig level
* with no supply of its own. The wells sit on the output, so neither pin
* sees a forward junction whichever of the two is high.
.subckt cowbird_feedback_or restore settle gate vdd vss
xpassr  gate  settle  restore gate  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum, drives one minimum gate
xpasss  gate  restore settle  gate  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold   gate  vdd     vss     vss   sky130_fd_pr__nfet_01v8 w=0.55 l=20
+ ad=0.16 as=0.16 pd=1.68 ps=1.68                   $ weak pull-down, under 1 uA from a pin; the 0.42/20 bin fails at ss
xwell   vss   gate    sky130_fd_pr__model__parasitic__diode_pd2nw area=2 perim=6
.ends cowbird_feedback_or

* ---------------------------------------------------------------- pseudo-resistor
* Three diode-connected pfets in series, alike at both gates. The
* gate-side device sits in a well on vref, so every junction that touches
* a gate returns to vref and no junction or simulator gmin pulls the gate
* toward the substrate. The inner well sits on its own node and the outer
* one on the outer terminal, so no junction from the gate reaches a node
* that swings.
.subckt cowbird_feedback_pr gate outer vref vss
xin   gate  gate  m1    vref  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum W, L=1 holds the channel under the junction leakage at 70 C
xmid  m1    m1    m2    m1    sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.061 as=0.122 pd=0.29 ps=1.42                 $ drain butted to its well tap
xout  m2    outer outer outer sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xwmid vss   m1    sky130_fd_pr__model__parasitic__diode_pd2nw area=2 perim=6.4   $ well of xmid
xwout vss   outer sky130_fd_pr__model__parasitic__diode_pd2nw area=2 perim=6.4   $ well of xout
cwm1  m1    vss   0.5f
cwm2  m2    vss   0.5f
.ends cowbird_feedback_pr

* ---------------------------------------------------------------- unit stacks
* sixteen 0.55/20 nfet units in series on one gate and one well
.subckt cowbird_feedback_stack16 d s g b
xu1   d    g n1   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g n4   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu5   n4   g n5   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu6   n5   g n6   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu7   n6   g n7   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu8   n7   g n8   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu9   n8   g n9   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu10  n9   g n10  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu11  n10  g n11  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu12  n11  g n12  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu13  n12  g n13  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu14  n13  g n14  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu15  n14  g n15  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu16  n15  g s    b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack16


* twelve 0.55/20 nfet units in series
.subckt cowbird_feedback_stack12n d s g b
xu1   d    g n1   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g n4   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu5   n4   g n5   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu6   n5   g n6   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu7   n6   g n7   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu8   n7   g n8   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu9   n8   g n9   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu10  n9   g n10  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu11  n10  g n11  b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu12  n11  g s    b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack12n

* twelve 0.55/20 lvt pfet units in series
.subckt cowbird_feedback_stack12p d s g b
xu1   d    g n1   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g n4   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu5   n4   g n5   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu6   n5   g n6   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu7   n6   g n7   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu8   n7   g n8   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu9   n8   g n9   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu10  n9   g n10  b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu11  n10  g n11  b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu12  n11  g s    b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack12p

* ---------------------------------------------------------------- network
.subckt cowbird_feedback inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn
+ vdd pbias vss

* input capacitors, bottom plates on the electrodes
xcinp0 gp inp cowbird_feedback_row
xcinp1 gp inp cowbird_feedback_row
xcinp2 gp inp cowbird_feedback_row
xcinp3 gp inp cowbird_feedback_row
xcinp4 gp inp cowbird_feedback_row
xcinp5 gp inp cowbird_feedback_row
xcinp6 gp inp cowbird_feedback_row
xcinp7 gp inp cowbird_feedback_row
xcinp8 gp inp cowbird_feedback_row
xcinp9 gp inp cowbird_feedback_row

xcinn0 gn inn cowbird_feedback_row
xcinn1 gn inn cowbird_feedback_row
xcinn2 gn inn cowbird_feedback_row
xcinn3 gn inn cowbird_feedback_row
xcinn4 gn inn cowbird_feedback_row
xcinn5 gn inn cowbird_feedback_row
xcinn6 gn inn cowbird_feedback_row
xcinn7 gn inn cowbird_feedback_row
xcinn8 gn inn cowbird_feedback_row
xcinn9 gn inn cowbird_feedback_row

* feedback unit and its match on the gp side
xcf    gn out  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfm   gp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------- pseudo-resistors
xprp   gp vref vref vss cowbird_feedback_pr
xprn   gn out  vref vss cowbird_feedback_pr

* ---------------------------------------------------------------- hold elements
* Below about 27 C no zero-biased channel or junction holds a gate, so each
* gate also has a bias-tracking element beside its pseudo-resistor. A plain
* pfet unit at the gate leads into two 16-unit nfet stacks, the gate-side
* one set from vref in a p-well on vref, the outer one set from the outer
* terminal in a p-well there. Each stack carries at most 16 fA when its own
* reference is the source, so the output swing cannot drive the element
* further.
*
* The pfet unit keeps the stacks' junctions off the gate. At 70 C each node
* inside a stack conducts several pS to its well, and a gate wired straight
* to a stack saw 7 to 8 pS through its first unit, with the thermal noise of
* that conductance. The pfet carries about 13 fA at 27 C and is off at
* 70 C, where it adds about 0.25 pS, mostly its drain edge. Its drain shares
* the pseudo-resistor's p+ drain, so the gate still touches one n+ and one
* p+ diffusion.
xhpp   gp  hpw  hpg  vref sky130_fd_pr__pfet_01v8 w=0.55 l=20
+ ad=0 as=0.16 pd=0 ps=1.68                         $ unit of xrhw; plain, as an lvt unit leaks pA at 70 C with no drive
xhpa   hpg hp   hhv  vref cowbird_feedback_stack16
xhpb   hp  vref hhv  vref cowbird_feedback_stack16
xhnp   gn  hpw  hng  vref sky130_fd_pr__pfet_01v8 w=0.55 l=20
+ ad=0 as=0.16 pd=0 ps=1.68                         $ matches xhpp
xhna   hng hn   hhv  vref cowbird_feedback_stack16
xhnb   hn  out  hho  out  cowbird_feedback_stack16

* ---------------------------------------------------------------- gate switches
* One minimum n+ diffusion touches each gate. The switches sit in an
* isolated p-well on vref over a deep n-well on vref, so that diffusion is
* zero-biased. Restore closes the switch and the bypass; settle closes the
* switch through the settle element.
xswp   gp  sgp  ap   vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum, about 0.3 fC onto 25 pF at turn-off
xswn   gn  sgn  an   vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ matches xswp; its charge reaches out through Cf
xorp   restore_gp settle_gp sgq vdd vss cowbird_feedback_or
xorq   sgq settle_gn sgp vdd vss cowbird_feedback_or
xorn   restore_gn settle_gn sgn vdd vss cowbird_feedback_or

xbyp   ap  restore_gp vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ bypass of the gp settle element
xbyn   an  restore_gp vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ bypass of the gn settle paths, in restore only
* Hold an and ap on vref while their switch is open, so the open switch
* never has the output swing across it. They only have to beat the settle
* elements' fA.
xclan  an  sgn vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xclap  ap  sgp vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* output held on vref, driver off (the output stage's own pin)
xswo   out restore_gn vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ sinks the 1.5 uA output source into vref with under 0.5 mV

* ---------------------------------------------------------------- input settle elements
* A 12-unit nfet stack and a 12-unit pfet stack in parallel at each gate,
* each set from vref. Their sum is near 2 I sinh(v / UT), odd in v, so the
* mains common mode averages out and each gate settles on its own mean.
* About 50 Gohm near 0 V. The pfets sit in a well on vdd, because in a
* well on vref the fast lvt corner at 70 C leaks more than the unit
* current at zero gate drive. gn takes the same path as gp while the
* output is held, so both gates carry the same common mode when the loop
* closes.
xsgn   bp   vref gsn  vref cowbird_feedback_stack12n
xsgq   bp   vref gsq  vdd  cowbird_feedback_stack12p
xselp  ap   restore_gn bp vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ gp input settle path, as xsel
xsnn   bn   vref gsn  vref cowbird_feedback_stack12n
xsnq   bn   vref gsq  vdd  cowbird_feedback_stack12p
xsel   an   restore_gn bn vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ gn input settle path, open from output settle on

* ---------------------------------------------------------------- gn settle element
* Two 12-unit stacks across Cf, set like the hold element from their own
* replicas; at most 21 fA either way and about 2.5 Tohm near 0 V.
xsxa   an   mx   hvr  vref cowbird_feedback_stack12n
xsxb   mx   out  hor  out  cowbird_feedback_stack12n

* Its twin at gp, to vref, keeps gp closed from input settle through output
* settle, so both gates see the same network and rectify the mains common
* mode alike. Across 27 pF it moves gp with a time constant near 30 s.
xspa   ap   mp   hvr  vref cowbird_feedback_stack12n
xspb   mp   vref hvr  vref cowbird_feedback_stack12n

* ---------------------------------------------------------------- bias
* Every current is a copy of the bias through the OTA's pbias, so each
* element's resistance, near UT / I, follows the trimmed poly resistor and
* not the temperature. All units are 0.55/20 in weak inversion.
xsrc   nb   pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68        $ about 2.6 nA at tt
xbase  nb   nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=52   $ 51 pA a unit at tt

* sinks, one unit each
xkvr   pvr  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkor   por  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xksn   psn  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xksq   gsq  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkhv   phv  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkho   pho  nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* sink of the hold pfets, twenty units in series acting as one 400 um
* device, about 3 pA
xkw1   hpw  nb   kw1  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw2   kw1  nb   kw2  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw3   kw2  nb   kw3  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw4   kw3  nb   kw4  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw5   kw4  nb   kw5  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw6   kw5  nb   kw6  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw7   kw6  nb   kw7  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw8   kw7  nb   kw8  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw9   kw8  nb   kw9  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw10  kw9  nb   kw10 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw11  kw10 nb   kw11 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw12  kw11 nb   kw12 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw13  kw12 nb   kw13 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw14  kw13 nb   kw14 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw15  kw14 nb   kw15 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw16  kw15 nb   kw16 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw17  kw16 nb   kw17 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw18  kw17 nb   kw18 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw19  kw18 nb   kw19 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkw20  kw19 nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pfet mirrors into the nfet replicas
xdvr   pvr  pvr  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmvr   hvr  pvr  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdor   por  por  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmor   hor  por  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdsn   psn  psn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsn   gsn  psn  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdhv   phv  phv  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmhv   hhv  phv  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdho   pho  pho  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmho   hho  pho  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* replicas at tt: 0.30 pA a unit for the hold stacks, 0.61 pA for the gn
* settle stacks and 7.6 pA for the input settle stacks
xrvr   hvr  hvr  vref vref sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=100
xror   hor  hor  out  out  sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=100   $ p-well on out
xrsn   gsn  gsn  vref vref sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8
xrhv   hhv  hhv  vref vref sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200
xrho   hho  hho  out  out  sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200   $ p-well on out
xrsq   gsq  gsq  vref vdd  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8

* Replica of the hold pfets, in its own well on vref, about 13 fA a unit at
* 27 C. At 70 C its drain junctions carry most of the sink current, which
* leaves the hold pfets off where the gate junctions already hold the gates.
xrhw   hpw  hpw  vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200

* ---------------------------------------------------------------- well diodes
* estimated areas
xwvr   vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=100   $ n-wells on vref at the gates, each with xin and a hold pfet
xwhw   vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=5800 perim=850  $ n-well of xrhw, 200 units at 1.4 by 20.5 um
xdpv   vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=150   $ deep n-well under the p-well on vref
xdpo   vss out  sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=110   $ deep n-well under the p-well on out, tied to out
xwvd   vss vdd  sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=60     $ n-well of the pfet mirrors

* ---------------------------------------------------------------- parasitic estimates
cbinp  inp  vss 200f   $ bottom plates of 100 units, 120 um square of metal3
cbinn  inn  vss 200f   $ as cbinp
cbout  out  vss 3.4f   $ bottom plate of xcf
cbref  vref vss 3.4f   $ bottom plate of xcfm
cwgp   gp   vss 8f     $ top-plate straps and route to the OTA
cwgn   gn   vss 8f     $ as cwgp
cwout  out  vss 15f    $ route to the output stage
cwap   ap   vss 1f
cwan   an   vss 1f
cwbp   bp   vss 1f
cwbn   bn   vss 1f
cwsgp  sgp  vss 2f
cwsgn  sgn  vss 2f

.ends cowbird_feedback
