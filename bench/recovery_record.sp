cowbird channel restore and settle sequence
* ------------------------------------------------------------------------
* recovery.sp
* Power-up, releases and electrode steps through the four states
* ------------------------------------------------------------------------

.option gmin=1e-15
* The output settle element's rectified fA, integrated on Cf, sets the
* baseline, so the charge must be kept to a tenth of the default tolerance.
.option reltol=1e-4

* ---------------------------------------------------------------- supplies
* vdd, vdig and vref ramp together over 10 ms
vdd    vdd   0     pwl(0 0 10m {vdd})
vdig   vdig  0     pwl(0 0 10m {vdig})
vref   vrefs 0     pwl(0 0 10m 0.5)
rref   vrefs vref  1k

* ---------------------------------------------------------------- code 16
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k

* ---------------------------------------------------------------- control sequence
* Counts of 1.024 kHz cycles: restore 4 (through reset at power-up), input
* settle 1536, output settle 1024. Events:
*   power-up            restore ends at 12 ms
*   release at peak     restore ends at 2.6625 s, a 20 Hz crest
*   release at trough   restore ends at 5.315 s, a 50 Hz trough
*   step -300 mV        inp offset falls at 7.95 s, restore ends at 7.96 s
*   step +300 mV        inp offset rises at 10.6 s, restore ends at 10.61 s
vrgp   drgp  0     pwl(0 0 10m {vdig} 12m {vdig} 12.00001m 0
+                      2.658594 0 2.658594001 {vdig} 2.6625 {vdig} 2.662500001 0
+                      5.311094 0 5.311094001 {vdig} 5.315 {vdig} 5.315000001 0
+                      7.956094 0 7.956094001 {vdig} 7.96 {vdig} 7.960000001 0
+                      10.606094 0 10.606094001 {vdig} 10.61 {vdig} 10.610000001 0)
vrgn   drgn  0     pwl(0 0 10m {vdig} 1.512 {vdig} 1.512000001 0
+                      2.658594 0 2.658594001 {vdig} 4.1625 {vdig} 4.162500001 0
+                      5.311094 0 5.311094001 {vdig} 6.815 {vdig} 6.815000001 0
+                      7.956094 0 7.956094001 {vdig} 9.46 {vdig} 9.460000001 0
+                      10.606094 0 10.606094001 {vdig} 12.11 {vdig} 12.110000001 0)
vsgp   dsgp  0     pwl(0 0 12m 0 12.00001m {vdig} 1.512 {vdig} 1.512000001 0
+                      2.6625 0 2.662500001 {vdig} 4.1625 {vdig} 4.162500001 0
+                      5.315 0 5.315000001 {vdig} 6.815 {vdig} 6.815000001 0
+                      7.96 0 7.960000001 {vdig} 9.46 {vdig} 9.460000001 0
+                      10.61 0 10.610000001 {vdig} 12.11 {vdig} 12.110000001 0)
vsgn   dsgn  0     pwl(0 0 1.512 0 1.512000001 {vdig} 2.512 {vdig} 2.512000001 0
+                      4.1625 0 4.162500001 {vdig} 5.1625 {vdig} 5.162500001 0
+                      6.815 0 6.815000001 {vdig} 7.815 {vdig} 7.815000001 0
+                      9.46 0 9.460000001 {vdig} 10.46 {vdig} 10.460000001 0
+                      12.11 0 12.110000001 {vdig} 13.11 {vdig} 13.110000001 0)
rrgp   drgp  restore_gp 10k
rrgn   drgn  restore_gn 10k
rsgp   dsgp  settle_gp  10k
rsgn   dsgn  settle_gn  10k

* ---------------------------------------------------------------- electrodes
* 5 mVpp at 20 Hz differential and 100 mVpp of 50 Hz common mode, on an
* inp offset that steps from 300 mV to 0 and back
voff   off   0     pwl(0 0.3 7.95 0.3 7.95001 0 10.6 0 10.60001 0.3)
vcm    cm    off   dc 0 sin(0 50m 50)
vsigp  sigp  cm    dc 0 sin(0 1.25m 20)
vsign  sign  cmn   dc 0 sin(0 -1.25m 20)
vcmn   cmn   0     dc 0 sin(0 50m 50)
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1

* The step is capped at 50 us, 400 points a mains period, so the record
* costs minutes rather than tens of minutes a corner.
* Only the vectors the figures need are kept, to hold the memory of a
* multi-second record to tens of MB.
save out vref xch.xlead.gp xch.xlead.gn restore_gp restore_gn settle_gp settle_gn
tran 50u 13.25 0 50u uic
write record.raw v(out) v(vref) v(xch.xlead.gp) v(xch.xlead.gn) v(restore_gp) v(restore_gn) v(settle_gp) v(settle_gn)
.endc

.end
