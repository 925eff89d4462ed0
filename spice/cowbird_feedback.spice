* ------------------------------------------------------------------------
* cowbird_feedback.spice
* Capacitive feedback network with pseudo-resistors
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

* ---------------------------------------------------------------- network
.subckt cowbird_feedback inp inn gp gn out vref restore vss

* input capacitors, bottom plates on the electrodes
Xcinp0 gp inp cowbird_feedback_row
Xcinp1 gp inp cowbird_feedback_row
Xcinp2 gp inp cowbird_feedback_row
Xcinp3 gp inp cowbird_feedback_row
Xcinp4 gp inp cowbird_feedback_row
Xcinp5 gp inp cowbird_feedback_row
Xcinp6 gp inp cowbird_feedback_row
Xcinp7 gp inp cowbird_feedback_row
Xcinp8 gp inp cowbird_feedback_row
Xcinp9 gp inp cowbird_feedback_row

Xcinn0 gn inn cowbird_feedback_row
Xcinn1 gn inn cowbird_feedback_row
Xcinn2 gn inn cowbird_feedback_row
Xcinn3 gn inn cowbird_feedback_row
Xcinn4 gn inn cowbird_feedback_row
Xcinn5 gn inn cowbird_feedback_row
Xcinn6 gn inn cowbird_feedback_row
Xcinn7 gn inn cowbird_feedback_row
Xcinn8 gn inn cowbird_feedback_row
Xcinn9 gn inn cowbird_feedback_row

* feedback unit and its match on the gp side
Xcf    gn out  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xcfm   gp vref sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* gp pseudo-resistor
* Three zero-biased p+ junctions stand in series between gp and vref. The
* middle device has its own well on mp1, so gp reaches only an inner node
* through a junction. The inner well sits next to the gate node because a
* well two junctions from either end (a fourth device) left the operating
* point at 0 C unconverged in the loop and element benches at sf. The gp and
* gn elements are alike, so junction leakage moves both gates together.
Xrp1 gp   gp   mp1  gp   sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum W, L=1 holds the channel under the junction leakage at fs 70 C
Xrp2 mp1  mp1  mp2  mp1  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.061 as=0.122 pd=0.29 ps=1.42                 $ as Xrp1, drain butted to the mp1 well tap
Xrp3 mp2  vref vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ as Xrp1

* gn pseudo-resistor
Xrn1 gn   gn   mn1  gn   sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ as Xrp1
Xrn2 mn1  mn1  mn2  mn1  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.061 as=0.122 pd=0.29 ps=1.42                 $ as Xrp2
Xrn3 mn2  out  out  out  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ as Xrp1

* restore switches
* Both sit in an isolated p-well on vref, over a deep n-well also on vref.
* On the p-substrate each drain leaks about 70 fA at 70 C, and gp and gn
* then settle near 0.1 V instead of vref.
Xsp  gp restore vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ minimum, charge lands on Cf
Xsn  gn restore xr   vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ matches Xsp

* weak series element of the gn switch
Xrw  xr vss  out  out  sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ gate at 0 V, 1.3 GOhm at fs 70 C
* Hold xr on vref while restore is low. Otherwise xr follows out through Xrw
* and forward-biases its junction in the p-well, right beside the gn drain.
Xcl  xr restore vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                 $ lvt so 0.5 V of gate drive conducts

* well and deep n-well diodes, estimated areas
* A 0.42 by 1 um device with a butted tap needs a well of about 0.84 by 2.4 um.
Xwp1 vss gp   sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrp1
Xwp2 vss mp1  sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrp2
Xwp3 vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrp3
Xwn1 vss gn   sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrn1
Xwn2 vss mn1  sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrn2
Xwn3 vss out  sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xrn3
Xww  vss out  sky130_fd_pr__model__parasitic__diode_pd2nw area=31 perim=45   $ well of Xrw
Xwc  vss vref sky130_fd_pr__model__parasitic__diode_pd2nw area=2  perim=6.4  $ well of Xcl
Xdp  vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=16 perim=16   $ deep n-well of Xsp
Xdn  vss vref sky130_fd_pr__model__parasitic__diode_ps2dn area=16 perim=16   $ deep n-well of Xsn

* bottom plate and wire estimates
Cbinp inp  vss 200f   $ bottom plates of 100 units, 120 um square of metal3
Cbinn inn  vss 200f   $ as Cbinp
Cbout out  vss 3.4f   $ bottom plate of Xcf
Cbref vref vss 3.4f   $ bottom plate of Xcfm
Cwgp  gp   vss 8f     $ wire estimate, top-plate straps and route to the OTA
Cwgn  gn   vss 8f     $ wire estimate, as Cwgp
Cwout out  vss 15f    $ wire estimate, route to the output stage
Cwmp1 mp1  vss 0.5f   $ wire estimate, metal between two wells
Cwmp2 mp2  vss 0.5f   $ wire estimate, as Cwmp1
Cwmn1 mn1  vss 0.5f   $ wire estimate, as Cwmp1
Cwmn2 mn2  vss 0.5f   $ wire estimate, as Cwmp1
Cwxr  xr   vss 0.5f   $ wire estimate

.ends cowbird_feedback
