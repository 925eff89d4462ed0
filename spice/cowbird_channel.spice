* ------------------------------------------------------------------------
* cowbird_channel.spice
* ECG input channel top level
* ------------------------------------------------------------------------

.include cowbird_lead.spice

.subckt cowbird_channel vdd vss inp inn vref out restore_gp restore_gn settle_gp settle_gn
+ code0 code1 code2 code3 code4

xbias  vdd vss code0 code1 code2 code3 code4 ibias  cowbird_bias
xlead  vdd vss inp inn vref out ibias restore_gp restore_gn settle_gp settle_gn cowbird_lead

* ---------------------------------------------------------------- wire estimates
cwib   ibias vss 10f

.ends cowbird_channel
