* ------------------------------------------------------------------------
* cowbird_ota.spice
* First stage with split-length loads and indirect compensation
* ------------------------------------------------------------------------

.subckt cowbird_ota vdd vss inp inn o1 dn out ibias pbias

* ---------------------------------------------------------------- bias mirror
* unit lvt PMOS 80/8: deep weak inversion and long L, so the tail holds its
* current with 0.13 V across it at sf, 1.1 V and 0 C
xref             ibias  pbias vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6  ps=320.6  $ 2 units, 1.0 uA
xtail            tail   pbias vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=400 l=8 ad=116  as=116  pd=800.6  ps=800.6  $ 5 units, 2.5 uA

* ---------------------------------------------------------------- input pair
* two 1000/1.5 halves a side (the kit bins stop at W 1000, and four halves suit
* a common-centroid pair); W/L 1333 holds the source-gate voltage near 0.45 V at
* sf and 0 C, L 1.5 gives output resistance, 3000 um2 a side for flicker
xpair_inp1       o1     inp   tail   tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 ad=290 as=290 pd=2000.6 ps=2000.6
xpair_inp2       o1     inp   tail   tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 ad=290 as=290 pd=2000.6 ps=2000.6
xpair_inn1       dn     inn   tail   tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 ad=290 as=290 pd=2000.6 ps=2000.6
xpair_inn2       dn     inn   tail   tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=1.5 ad=290 as=290 pd=2000.6 ps=2000.6

* ---------------------------------------------------------------- split-length loads
* W/L 80 lowers the gate-source voltage at fs and 70 C until the pair keeps
* 4 UT and about 20 mV of source-drain voltage at 0.45 V common mode; 2000 um2
* a load for flicker, because nfet flicker leads the noise budget
xload_dn_top     dn     dn    dsplit vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.6 ps=800.6
xload_dn_bottom  dsplit dn    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.6 ps=800.6
xload_o1_top     o1     dn    split  vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.6 ps=800.6
xload_o1_bottom  split  dn    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=400 l=2.5 ad=116 as=116 pd=800.6 ps=800.6

* ---------------------------------------------------------------- compensation
* Cc returns to the low-impedance split node, not to o1 (indirect compensation);
* 4 pF puts the loop crossover near 16 kHz, under a tenth of the output pole;
* drawn as 2 x 2 units of 22.3 x 22.3, the same area, since the kit's
* generator draws 30 x 30 at most
xcc              split  out   sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6  $ bottom plate (c1) on the driven output

* ---------------------------------------------------------------- bias pins
* ibias and pbias are one net drawn as two pins; 1 um of metal1 between them
* (about 0.25 ohm) keeps both as ports through LVS
rpb              ibias  pbias sky130_fd_pr__res_generic_m1 w=0.5 l=1

.ends cowbird_ota
