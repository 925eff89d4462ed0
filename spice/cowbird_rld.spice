* ------------------------------------------------------------------------
* cowbird_rld.spice
* Right-leg drive, common-mode integrator with a zero
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- unit stacks
* four 0.55/20 units in series on one gate and one well
.subckt cowbird_rld_stack4p d s g w
xu1   d    g n1   w sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   w sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   w sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g s    w sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_rld_stack4p

.subckt cowbird_rld_stack4n d s g b
xu1   d    g n1   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu2   n1   g n2   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu3   n2   g n3   b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xu4   n3   g s    b sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends cowbird_rld_stack4n

* eight units, two stacks of four
.subckt cowbird_rld_stack8p d s g w
xa    d    mid  g w cowbird_rld_stack4p
xb    mid  s    g w cowbird_rld_stack4p
.ends cowbird_rld_stack8p

.subckt cowbird_rld_stack8n d s g b
xa    d    mid  g b cowbird_rld_stack4n
xb    mid  s    g b cowbird_rld_stack4n
.ends cowbird_rld_stack8n

* ---------------------------------------------------------------- drive
.subckt cowbird_rld vdd vss la ra ll rl vref ibias_rld

* ---------------------------------------------------------------- sense capacitors
* 0.4 pF each, bottom plates on the electrode pins
xcsla  sense la   sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85   $ 14 um square; 1.2 pF in all keeps the pair's gate under 5% of the node
xcsra  sense ra   sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
xcsll  sense ll   sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85

* ---------------------------------------------------------------- bias mirror
* ibias_rld is 0.1 uA. Every current below is a fixed copy of it, so
* the integrator's gm goes as 1 / UT between corners.
xpref  ibias_rld  ibias_rld  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8   $ eight 1/8 units, 12.5 nA each
xpsrc  rl         src_gate   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24  $ 0.3 uA, half again the 0.2 uA peak of mains displacement current
xplim  limit_gate ibias_rld  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ 12.5 nA into the limiter diode

* The nanoampere copies come from a second diode built of the same 0.55/20
* unit as the copies. Copied straight from a wide diode, their ratio moved
* by two times between ss and ff.
xnsm   bias_small limit_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 12.5 nA, a copy of the limiter diode
xpsm   bias_small bias_small vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8   $ weak inversion, about 1.8 nA a copy
xptail tail        bias_small vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68      $ integrator tail, 1.8 nA
xpbuf  buf_tail    bias_small vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=2  $ buffer tail, 3.6 nA
xprz   zero_gate   bias_small vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=2  $ zero resistor replica, 3.6 nA
xprep  return_bias bias_small vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68      $ return-path diode, 1.8 nA

* ---------------------------------------------------------------- integrator
* The pair's output current charges the integrating capacitor, so the
* unity frequency is gm / C. sense drives the output side, which makes the
* drive invert the common mode. The pair's well sits on vdd. Its body
* effect adds about 0.1 V of source-gate voltage where the lvt pfet is
* fastest (fs, 70 C), which keeps the pair out of triode with its inputs
* at 0.5 V, and little at sf, 0 C, where the tail has the least room.
xin_sense  integ      sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ deep weak inversion at 0.9 nA, about 20 fF on the sense node
xin_ref    int_diode  vref  tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_loadd  int_diode  int_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ lvt and long L: the pair keeps 4 UT across it at fs, 70 C
xin_loado  integ      int_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* 5.4 pF to vref as five 23 um squares, bottom plates on the zero resistor
xci1   integ zero_node sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
xci2   integ zero_node sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
xci3   integ zero_node sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
xci4   integ zero_node sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9
xci5   integ zero_node sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9

* The zero resistor is three subthreshold nfet units in series, set by a
* replica whose source sits on vref, about 3 UT / 3.6 nA or 21 Mohm, a
* zero near 1.4 kHz. A poly resistor of that value would take ten times
* the area. The zero sits above the loop's unity frequency so that the
* wet electrode's loop gain keeps falling through 1 kHz, and still adds
* about 20 degrees where the resistive electrode's pole near 340 Hz
* takes its own.
xrz1   zero_node zero_gate zero_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz2   zero_mid1 zero_gate zero_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz3   zero_mid2 zero_gate vref      vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrzrep zero_gate zero_gate vref      vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt and W/L 0.1, so xprz keeps 4 UT at ss, 1.1 V, 0 C

* ---------------------------------------------------------------- buffer
* A follower from integ to rl. Without it the output resistance is 1 / gm
* of the output device, about 110 kohm, which against a 51 kohm electrode
* would give away most of the attenuation at 50 Hz. Its own loop brings
* this to a few kohm at 50 Hz.
xbuf_in    buf_out    integ   buf_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_fb    buf_diode  rl      buf_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_loadd buf_diode  buf_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xbuf_loado buf_out    buf_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* Miller capacitor, 3 pF: near 3 kHz of buffer bandwidth, half the output
* pole
xcc1   buf_out rl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcc2   buf_out rl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcc3   buf_out rl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------- output stage
* Class A, with the source driven as well. xcfa couples buf_out onto the
* source's gate, so both devices push rl the same way and the output
* transconductance doubles. This moves the output pole into the 460 pF of
* body and leads up to near 6 kHz, and lets the buffer run faster.
xdrv   rl         buf_out    limit_node vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ W/L 12 holds 0.3 uA in weak inversion
xcfa1  src_gate   buf_out    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21   $ 2 pF, several times the source's gate
xcfa2  src_gate   buf_out    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* src_gate takes its DC level from the bias diode through two eight-unit
* lvt pfet stacks whose gate is set by a replica on ibias_rld, about
* 15 Gohm near 0 V, a corner of a few hertz with xcfa. A plain pseudo-resistor
* left the gate to gmin at 0 C.
xsrc_pa  src_gate   src_pr_mid src_pr_gate ibias_rld cowbird_rld_stack8p
xsrc_pb  src_pr_mid ibias_rld  src_pr_gate ibias_rld cowbird_rld_stack8p
xsrc_rep src_pr_gate src_pr_gate ibias_rld ibias_rld sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68   $ n-well on ibias_rld
xsrc_snk src_pr_gate vss return_bias vss cowbird_rld_stack8n   $ about 28 pA

* The limiter caps the sink near 1 uA and the pfet source caps the source
* at 0.3 uA, so a short to either rail draws under 2 uA.
xlim   limit_node limit_gate vss        vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 60 times the diode
xlimd  limit_gate limit_gate vss        vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- return path
* Two bounded halves in series from the sense node to rl, each a stack of
* eight nfet units whose gate is set by a replica on its own outer
* terminal, in a p-well on that terminal. Each half carries at most
* 0.45 pA when its own terminal is the source, so the current stays
* bounded while rl swings. Near 0 V the two halves make about 110 Gohm,
* which with 1.3 pF on the sense node is a time constant near 0.12 s
* (0.05 s at fs, 70 C, where the pfet mirror adds its leakage). Plain
* nfets, because an lvt unit at 70 C leaks more than the replica current
* with no gate drive.
*
* Note that a 1 Mohm rl electrode puts 0.4 Vpp of mains on rl. The charge
* that the stacks then pump each cycle exceeds the bounded current, and
* the mean of rl settles tens of millivolts low.
xret_sense  sense      return_mid return_gate_vref vref cowbird_rld_stack8n
xret_rl     return_mid rl         return_gate_rl   rl   cowbird_rld_stack8n

* replicas, eight units each, about 3.5 pA a unit
xrep_vref return_gate_vref return_gate_vref vref vref sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8
xrep_rl   return_gate_rl   return_gate_rl   rl   rl   sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=8   $ p-well on rl

* 1.8 nA over ten diode units, an eight-unit stack for each replica,
* turned by a pfet mirror
xnrep      return_bias return_bias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 m=10
xsink_vref mirror_vref vss return_bias vss cowbird_rld_stack8n
xsink_rl   mirror_rl   vss return_bias vss cowbird_rld_stack8n
xdmv       mirror_vref      mirror_vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmmv       return_gate_vref mirror_vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xdmr       mirror_rl        mirror_rl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmmr       return_gate_rl   mirror_rl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* ---------------------------------------------------------------- well diodes
* estimated areas
xwvdd  vss vdd        sky130_fd_pr__model__parasitic__diode_pd2nw area=400 perim=120  $ n-well of the pairs and the mirrors
xwsrc  vss ibias_rld  sky130_fd_pr__model__parasitic__diode_pd2nw area=200 perim=70   $ n-well of xsrc_pa, xsrc_pb and xsrc_rep
xdvref vss vref     sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=80   $ deep n-well under the p-well on vref, tied to vref
xdrl   vss rl       sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=80   $ deep n-well under the p-well on rl, tied to rl

* ---------------------------------------------------------------- wire estimates
cwsense  sense      vss 6f
cwinteg  integ      vss 4f
cwbuf    buf_out    vss 4f
cwzero   zero_node  vss 10f    $ bottom plates of xci
cwrl     rl         vss 20f
cwla     la         vss 3f
cwra     ra         vss 3f
cwll     ll         vss 3f

.ends cowbird_rld
