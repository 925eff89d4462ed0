* ------------------------------------------------------------------------
* channel_instance.inc
* The channel with its 10 pF load
* ------------------------------------------------------------------------

.include ../spice/cowbird_channel.spice
xch    vdd 0 inp inn vref out restore_gp restore_gn settle_gp settle_gn
+      code0 code1 code2 code3 code4 cowbird_channel
cload  out   0     10p
