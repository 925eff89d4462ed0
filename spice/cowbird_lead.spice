* ------------------------------------------------------------------------
* cowbird_lead.spice
* One ECG lead: OTA, output stage and feedback network
* ------------------------------------------------------------------------

* The lead takes its reference current at ibias and makes its own pbias
* in the OTA's diode, so no pbias line runs between leads.
.subckt cowbird_lead vdd vss inp inn vref out ibias restore_gp restore_gn settle_gp settle_gn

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

.ends cowbird_lead
