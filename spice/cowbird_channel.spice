* ------------------------------------------------------------------------
* cowbird_channel.spice
* ECG input channel top level
* ------------------------------------------------------------------------

.subckt cowbird_channel vdd vss inp inn vref out restore_gp restore_gn settle_gp settle_gn
+ code0 code1 code2 code3 code4

xbias  vdd vss code0 code1 code2 code3 code4 ibias  cowbird_bias
xota   vdd vss gp gn o1 dn out ibias pbias         cowbird_ota
xout   vdd vss o1 out pbias restore_gn dn          cowbird_output
xfb    inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias vss
+      cowbird_feedback

* ---------------------------------------------------------------- wire estimates
cwgp   gp    vss 15f
cwgn   gn    vss 15f
cwo1   o1    vss 10f
cwout  out   vss 30f
cwpb   pbias vss 20f
cwib   ibias vss 10f

.ends cowbird_channel
