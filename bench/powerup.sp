cowbird channel power-up with the signal present
* ------------------------------------------------------------------------
* powerup.sp
* Power-up sequence from the bench, signal present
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

* ---------------------------------------------------------------- power-up sequence
* restore through 12 ms, input settle 1536 and output settle 1024 cycles
* of 1.024 kHz, as the control logic runs it after reset
vrgp   drgp  0     pwl(0 0 10m {vdig} 12m {vdig} 12.00001m 0)
vrgn   drgn  0     pwl(0 0 10m {vdig} 1.512 {vdig} 1.512000001 0)
vsgp   dsgp  0     pwl(0 0 12m 0 12.00001m {vdig} 1.512 {vdig} 1.512000001 0)
vsgn   dsgn  0     pwl(0 0 1.512 0 1.512000001 {vdig} 2.512 {vdig} 2.512000001 0)
rrgp   drgp  restore_gp 10k
rrgn   drgn  restore_gn 10k
rsgp   dsgp  settle_gp  10k
rsgn   dsgn  settle_gn  10k

* ---------------------------------------------------------------- electrodes
* 5 mVpp at 20 Hz differential and 100 mVpp of 50 Hz common mode, on a
* 300 mV inp offset
voff   off   0     0.3
vcm    cm    off   dc 0 sin(0 50m 50)
vsigp  sigp  cm    dc 0 sin(0 1.25m 20)
vsign  sign  cmn   dc 0 sin(0 -1.25m 20)
vcmn   cmn   0     dc 0 sin(0 50m 50)
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1

* The step is capped at 200 us, 100 points a mains period.
save out vref xch.xlead.gp xch.xlead.gn restore_gp restore_gn settle_gp settle_gn
tran 200u 2.57 0 200u uic
write record.raw v(out) v(vref) v(xch.xlead.gp) v(xch.xlead.gn) v(restore_gp) v(restore_gn) v(settle_gp) v(settle_gn)
.endc

.end
