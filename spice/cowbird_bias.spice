* ------------------------------------------------------------------------
* cowbird_bias.spice
* Constant-gm bias with five-bit trim
* ------------------------------------------------------------------------

* ------------------------------------------------------------ trim unit row
* four trim units in series
.subckt cowbird_bias_trim4 top bottom sub
XR1     top   r1    sub   sky130_fd_pr__res_high_po  w=1.41 l=3.5
XR2     r1    r2    sub   sky130_fd_pr__res_high_po  w=1.41 l=3.5
XR3     r2    r3    sub   sky130_fd_pr__res_high_po  w=1.41 l=3.5
XR4     r3    bottom sub  sky130_fd_pr__res_high_po  w=1.41 l=3.5
.ends cowbird_bias_trim4

.subckt cowbird_bias vdd vss code0 code1 code2 code3 code4 ibias

* ------------------------------------------------------------ PMOS mirror
* W/L 5 holds |Vgs| near 0.65 V at sf and 0 C, which leaves XN2U 0.19 V at
* 1.1 V. L is 8 for output resistance, because XP1 takes every supply step.
XP1     ng    pg    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=8  ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2     pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=8  ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------ NMOS core
* Each NMOS is a plain nfet (W/L 4, gm/Id near 22 at 1 uA) under an lvt device
* of four times its W/L on the same gate. The threshold step between the two
* leaves about 0.13 V across the lower device, over 4 UT, so it is cascoded
* without a bias branch.

* diode, ratio 1
XN1     n1    ng    vss   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1U    ng    ng    n1    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58

* degenerated side, ratio 8 (eight repeated units)
XN2A    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2B    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2C    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2D    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2E    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2F    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2G    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2H    n2    ng    src   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UA   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UB   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UC   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UD   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UE   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UF   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UG   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UH   pg    ng    n2    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58

* output sink, copy of the diode
XN3     n3    ng    vss   vss   sky130_fd_pr__nfet_01v8      w=16 l=4  ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3U    ibias ng    n3    vss   sky130_fd_pr__nfet_01v8_lvt  w=32 l=2  ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------ start-up
* XS1 is a plain pfet on purpose. Before start it has the whole supply as gate
* drive, and once ng rises it falls below 4 nA (ff, 70 C, 1.3 V).
XS1     st    ng    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, far stronger than XS1 once the core runs
XS2     st    ng    vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, plain nfet for low leakage into pg when off
XS3     pg    st    vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ resistor
* fixed part, 8 x 6.9 kOhm
XRF1    src   f1    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF2    f1    f2    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF3    f2    f3    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF4    f3    f4    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF5    f4    f5    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF6    f5    f6    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF7    f6    f7    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6
XRF8    f7    b4    vss   sky130_fd_pr__res_high_po  w=0.69 l=13.6

* ------------------------------------------------------------ trim segments
* Unit of 1.09 kOhm (1.5% of the code-16 resistance). The segments sit at the
* bottom of the string, so every switch has the full code level as gate drive.

* bit 4, 16 units
XRB4A   b4    b4a   vss   cowbird_bias_trim4
XRB4B   b4a   b4b   vss   cowbird_bias_trim4
XRB4C   b4b   b4c   vss   cowbird_bias_trim4
XRB4D   b4c   b3    vss   cowbird_bias_trim4
* bit 3, 8 units
XRB3A   b3    b3a   vss   cowbird_bias_trim4
XRB3B   b3a   b2    vss   cowbird_bias_trim4
* bit 2, 4 units
XRB2A   b2    b1    vss   cowbird_bias_trim4

* bit 1, 2 units
XRB1A   b1    b1a   vss   sky130_fd_pr__res_high_po  w=1.41 l=3.5
XRB1B   b1a   b0    vss   sky130_fd_pr__res_high_po  w=1.41 l=3.5

* bit 0, 1 unit
XRB0A   b0    vss   vss   sky130_fd_pr__res_high_po  w=1.41 l=3.5

* switches, 65 Ohm at worst (6% of a unit)
XSW4    b4    code4 b3    vss   sky130_fd_pr__nfet_01v8      w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSW3    b3    code3 b2    vss   sky130_fd_pr__nfet_01v8      w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSW2    b2    code2 b1    vss   sky130_fd_pr__nfet_01v8      w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSW1    b1    code1 b0    vss   sky130_fd_pr__nfet_01v8      w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSW0    b0    code0 vss   vss   sky130_fd_pr__nfet_01v8      w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------ wire estimates
CWNG    ng    vss   10f
CWPG    pg    vss   8f
CWN2    n2    vss   5f
CWSRC   src   vss   10f
CWST    st    vss   2f
CWOUT   ibias vss   20f

.ends cowbird_bias
