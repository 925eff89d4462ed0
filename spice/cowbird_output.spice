* ------------------------------------------------------------------------
* cowbird_output.spice
* Class-A output stage into 10 pF
* ------------------------------------------------------------------------

.subckt cowbird_output vdd vss in out pbias off dn

* ---------------------------------------------------------------- driver
* the first-stage load split 1.2 times wider for 1.5 against 1.25 uA, so `in`
* rests at the diode voltage at every corner and both pair halves keep their margin
xdriver_top     out    in    dsplit vss  sky130_fd_pr__nfet_01v8_lvt w=480 l=2.5 ad=139 as=139 pd=960.6 ps=960.6
xdriver_bottom  dsplit in    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=480 l=2.5 ad=139 as=139 pd=960.6 ps=960.6

* ---------------------------------------------------------------- current source
* three 80/8 units of the OTA's pbias mirror, 1.5 uA; long L for second-stage gain
xsource         out    pbias vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=240 l=8 ad=69.6 as=69.6 pd=480.6 ps=480.6

* ---------------------------------------------------------------- driver off
* Restore holds out on vref through a switch, and the driver's gate is held
* on the first stage's diode node, where the driver sinks about the source's
* 1.5 uA. The gate then starts within millivolts of its operating point when
* the loop closes, so the pair's gate-drain overlap couples no step into gp.
xdriver_off     in     off   dn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire estimates
cwout           out    vss   20f

.ends cowbird_output
