cowbird channel release with the signal present
* ------------------------------------------------------------------------
* recovery.sp
* One release from restore at the signal crest and mains trough
* ------------------------------------------------------------------------

.option gmin=1e-15
* The output settle element's rectified fA, integrated on Cf, sets the
* baseline, so the charge must be kept to a tenth of the default tolerance.
.option reltol=1e-4

* ---------------------------------------------------------------- supplies, code 16
.include channel_supplies.inc

* ---------------------------------------------------------------- control sequence
* The operating point is taken in restore. Restore lasts 4 cycles of
* 1.024 kHz and ends at 3.90625 ms, input settle lasts 1536 cycles and
* output settle 1024, so normal starts at 2.50390625 s.
vrgp   drgp  0     pwl(0 {vdig} 3.90625m {vdig} 3.90626m 0)
vrgn   drgn  0     pwl(0 {vdig} 1.50390625 {vdig} 1.50391625 0)
vsgp   dsgp  0     pwl(0 0 3.90625m 0 3.90626m {vdig} 1.50390625 {vdig} 1.50391625 0)
vsgn   dsgn  0     pwl(0 0 1.50390625 0 1.50391625 {vdig} 2.50390625 {vdig} 2.50391625 0)
rrgp   drgp  restore_gp 10k
rrgn   drgn  restore_gn 10k
rsgp   dsgp  settle_gp  10k
rsgn   dsgn  settle_gn  10k

* ---------------------------------------------------------------- electrodes
* 5 mVpp at 20 Hz differential and 100 mVpp of 50 Hz common mode on a
* 300 mV inp offset. The phases put the 20 Hz crest and the 50 Hz trough
* at the end of restore, the release that leaves the gates furthest from
* their means.
voff   off   0     0.3
vcm    cm    off   dc 0 sin(0 50m 50 0 0 199.6875)
vsigp  sigp  cm    dc 0 sin(0 1.25m 20 0 0 61.875)
vsign  sign  cmn   dc 0 sin(0 -1.25m 20 0 0 61.875)
vcmn   cmn   0     dc 0 sin(0 50m 50 0 0 199.6875)
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1
save out vref xch.xlead.gp xch.xlead.gn restore_gp restore_gn settle_gp settle_gn

* Restore holds gp, gn and out on vref. At sf every DC method fails and
* ngspice takes a transient op with the gates 8 mV off, which restore
* removes to under 0.002 mV in its first millisecond.
op
let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))
let out_mv = 1e3*(v(out) - v(vref))
echo "op check: ibias uA $&ibias_op, from vref gp $&gp_mv mV gn $&gn_mv mV out $&out_mv mV"

* The step is capped at 200 us, 100 points a mains period.
tran 200u 2.56 0 200u
write recovery.raw v(out) v(vref) v(xch.xlead.gp) v(xch.xlead.gn) v(restore_gp) v(restore_gn) v(settle_gp) v(settle_gn)
.endc

.end
