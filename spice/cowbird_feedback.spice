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
xin   gate       gate       gate_side  vref       sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum W, L=1 holds the channel under the junction leakage at 70 C
xmid  gate_side  gate_side  outer_side gate_side  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.061 as=0.122 pd=0.29 ps=1.42                 $ drain butted to its well tap
xout  outer_side outer      outer      outer      sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xwmid vss   gate_side  sky130_fd_pr__model__parasitic__diode_pd2nw area=2 perim=6.4   $ well of xmid
xwout vss   outer      sky130_fd_pr__model__parasitic__diode_pd2nw area=2 perim=6.4   $ well of xout
cwgate_side   gate_side  vss   0.5f
cwouter_side  outer_side vss   0.5f
.ends cowbird_feedback_pr

* ---------------------------------------------------------------- unit stacks
* Every unit is 0.55/20, and every stack has one gate and one well.

* four nfet units in series
.subckt cowbird_feedback_stack4n d s g b
xu1   d    g n1   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g s    b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack4n

* four lvt nfet units in series
.subckt cowbird_feedback_stack4n_lvt d s g b
xu1   d    g n1   b sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g s    b sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack4n_lvt

* four lvt pfet units in series
.subckt cowbird_feedback_stack4p_lvt d s g b
xu1   d    g n1   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g s    b sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_feedback_stack4p_lvt

* sixteen nfet units
.subckt cowbird_feedback_stack16 d s g b
xa    d    n1   g b cowbird_feedback_stack4n
xb    n1   n2   g b cowbird_feedback_stack4n
xc    n2   n3   g b cowbird_feedback_stack4n
xd    n3   s    g b cowbird_feedback_stack4n
.ends cowbird_feedback_stack16

* twelve nfet units
.subckt cowbird_feedback_stack12n d s g b
xa    d    n1   g b cowbird_feedback_stack4n
xb    n1   n2   g b cowbird_feedback_stack4n
xc    n2   s    g b cowbird_feedback_stack4n
.ends cowbird_feedback_stack12n

* twelve lvt pfet units
.subckt cowbird_feedback_stack12p d s g b
xa    d    n1   g b cowbird_feedback_stack4p_lvt
xb    n1   n2   g b cowbird_feedback_stack4p_lvt
xc    n2   s    g b cowbird_feedback_stack4p_lvt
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
* inside a stack conducts several pS to its well, so a gate wired straight
* to a stack would see 7 to 8 pS through its first unit, with the thermal
* noise of that conductance. The pfet carries about 13 fA at 27 C and is off
* at 70 C, where it adds about 0.25 pS, mostly its drain edge. Its drain
* shares the pseudo-resistor's p+ drain, so the gate still touches one n+
* and one p+ diffusion.
xholdp   gp            hold_bias hold_gp_stack vref sky130_fd_pr__pfet_01v8 w=0.55 l=20
+ ad=0 as=0.16 pd=0 ps=1.68                         $ unit of xrhw; plain, as an lvt unit leaks pA at 70 C with no drive
xholdpa  hold_gp_stack hold_gp_mid hold_gate_vref vref cowbird_feedback_stack16
xholdpb  hold_gp_mid   vref        hold_gate_vref vref cowbird_feedback_stack16
xholdn   gn            hold_bias hold_gn_stack vref sky130_fd_pr__pfet_01v8 w=0.55 l=20
+ ad=0 as=0.16 pd=0 ps=1.68                         $ matches xholdp
xholdna  hold_gn_stack hold_gn_mid hold_gate_vref vref cowbird_feedback_stack16
xholdnb  hold_gn_mid   out         hold_gate_out  out  cowbird_feedback_stack16

* ---------------------------------------------------------------- gate switches
* One minimum n+ diffusion touches each gate. The switches sit in an
* isolated p-well on vref over a deep n-well on vref, so that diffusion is
* zero-biased. Restore closes the switch and the bypass; settle closes the
* switch through the settle element.
xswp   gp  switch_gp path_gp vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum, about 0.3 fC onto 25 pF at turn-off
xswn   gn  switch_gn path_gn vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ matches xswp; its charge reaches out through Cf
xor_gp1  restore_gp           settle_gp restore_or_settle_gp vdd vss cowbird_feedback_or
xor_gp2  restore_or_settle_gp settle_gn switch_gp            vdd vss cowbird_feedback_or
xor_gn   restore_gn           settle_gn switch_gn            vdd vss cowbird_feedback_or

xbyp   path_gp restore_gp vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ bypass of the gp settle element
xbyn   path_gn restore_gp vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ bypass of the gn settle paths, in restore only
* Hold path_gn and path_gp on vref while their switch is open, so the open
* switch never has the output swing across it. They only have to beat the
* settle elements' fA.
xclan  path_gn switch_gn vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xclap  path_gp switch_gp vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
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
xinput_gp_n   input_path_gp vref          input_gate_n     vref cowbird_feedback_stack12n
xinput_gp_p   input_path_gp vref          input_gate_p     vdd  cowbird_feedback_stack12p
xselp         path_gp       restore_gn    input_path_gp    vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ gp input settle path, as xseln
xinput_gn_n   input_path_gn vref          input_gate_n     vref cowbird_feedback_stack12n
xinput_gn_p   input_path_gn vref          input_gate_p     vdd  cowbird_feedback_stack12p
xseln         path_gn       restore_gn    input_path_gn    vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ gn input settle path, open from output settle on

* ---------------------------------------------------------------- gn settle element
* Two 12-unit stacks across Cf, set like the hold element from their own
* replicas; at most 21 fA either way and about 2.5 Tohm near 0 V.
xsettle_gn_a  path_gn       settle_mid_gn settle_gate_vref vref cowbird_feedback_stack12n
xsettle_gn_b  settle_mid_gn out           settle_gate_out  out  cowbird_feedback_stack12n

* Its twin at gp, to vref, keeps gp closed from input settle through output
* settle, so both gates see the same network and rectify the mains common
* mode alike. Across 27 pF it moves gp with a time constant near 30 s.
xsettle_gp_a  path_gp       settle_mid_gp settle_gate_vref vref cowbird_feedback_stack12n
xsettle_gp_b  settle_mid_gp vref          settle_gate_vref vref cowbird_feedback_stack12n

* ---------------------------------------------------------------- bias
* Every current is a copy of the bias through the OTA's pbias, so each
* element's resistance, near UT / I, follows the trimmed poly resistor and
* not the temperature. All units are 0.55/20 in weak inversion.
xsrc   bias_n pbias  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68        $ about 2.6 nA at tt
xbase  bias_n bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=52   $ 51 pA a unit at tt

* sinks, one unit each
xkvr   mirror_settle_vref bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkor   mirror_settle_out  bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xksn   mirror_input_n     bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xksp   input_gate_p       bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkhv   mirror_hold_vref   bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xkho   mirror_hold_out    bias_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* sink of the hold pfets, twenty units in series acting as one 400 um
* device, about 3 pA
xsink1 hold_bias  hold_sink1 bias_n vss cowbird_feedback_stack4n_lvt
xsink2 hold_sink1 hold_sink2 bias_n vss cowbird_feedback_stack4n_lvt
xsink3 hold_sink2 hold_sink3 bias_n vss cowbird_feedback_stack4n_lvt
xsink4 hold_sink3 hold_sink4 bias_n vss cowbird_feedback_stack4n_lvt
xsink5 hold_sink4 vss        bias_n vss cowbird_feedback_stack4n_lvt

* pfet mirrors into the nfet replicas
xdvr   mirror_settle_vref mirror_settle_vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmvr   settle_gate_vref   mirror_settle_vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdor   mirror_settle_out  mirror_settle_out  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmor   settle_gate_out    mirror_settle_out  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* The input settle nfet half's mirror is plain, because an lvt unit adds
* its own leakage at 70 C to the copy and unbalances the two halves.
xdsn   mirror_input_n     mirror_input_n     vdd vdd sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmsn   input_gate_n       mirror_input_n     vdd vdd sky130_fd_pr__pfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdhv   mirror_hold_vref   mirror_hold_vref   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmhv   hold_gate_vref     mirror_hold_vref   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdho   mirror_hold_out    mirror_hold_out    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmho   hold_gate_out      mirror_hold_out    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* replicas at tt: 0.30 pA a unit for the hold stacks, 0.61 pA for the gn
* settle stacks, 7.6 pA for the nfet input settle replica and 12 pA for
* the pfet one
xrvr   settle_gate_vref settle_gate_vref vref vref sky130_fd_pr__nfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=100
xror   settle_gate_out  settle_gate_out  out  out  sky130_fd_pr__nfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=100   $ p-well on out
xrsn   input_gate_n     input_gate_n     vref vref sky130_fd_pr__nfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8
xrhv   hold_gate_vref   hold_gate_vref   vref vref sky130_fd_pr__nfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200
xrho   hold_gate_out    hold_gate_out    out  out  sky130_fd_pr__nfet_01v8     w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200   $ p-well on out
xrsp   input_gate_p     input_gate_p     vref vdd  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=5   $ 5 units, so the pfet half carries what the nfet half does at fs and ff

* Replica of the hold pfets, in its own well on vref, about 13 fA a unit at
* 27 C. At 70 C its drain junctions carry most of the sink current, which
* leaves the hold pfets off where the gate junctions already hold the gates.
xrhw   hold_bias hold_bias vref vref sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=200

* ---------------------------------------------------------------- well diodes
* estimated areas
xwvr   vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=100   $ n-wells on vref at the gates, each with xin and a hold pfet
xwhw   vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=5800 perim=850  $ n-well of xrhw, 200 units at 1.4 by 20.5 um
xdpv   vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=150   $ deep n-well under the p-well on vref
xdpo   vss out  sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=110   $ deep n-well under the p-well on out, tied to out
xwvd   vss vdd  sky130_fd_pr__model__parasitic__diode_pd2nw area=60 perim=60     $ n-well of the pfet mirrors

* ---------------------------------------------------------------- parasitic estimates
cbinp        inp           vss 200f   $ bottom plates of 100 units, 120 um square of metal3
cbinn        inn           vss 200f   $ as cbinp
cbout        out           vss 3.4f   $ bottom plate of xcf
cbref        vref          vss 3.4f   $ bottom plate of xcfm
cwgp         gp            vss 8f     $ top-plate straps and route to the OTA
cwgn         gn            vss 8f     $ as cwgp
cwout        out           vss 15f    $ route to the output stage
cwpath_gp    path_gp       vss 1f
cwpath_gn    path_gn       vss 1f
cwinput_gp   input_path_gp vss 1f
cwinput_gn   input_path_gn vss 1f
cwswitch_gp  switch_gp     vss 2f
cwswitch_gn  switch_gn     vss 2f

.ends cowbird_feedback
