cowbird channel common-mode rejection at 50 Hz
* ------------------------------------------------------------------------
* cmrr.sp
* Differential over common-mode gain at 50 Hz
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
.include normal_state.inc

* ---------------------------------------------------------------- electrodes
vsigp  sigp  0     dc 0.3 ac 0.5
vsign  sign  0     dc 0   ac 0.5 180
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.include gate_check.inc

.control
* differential, then common mode on both leads
ac lin 1 50 50
let adm = mag(v(out)/(v(sigp)-v(sign)))
alter @vsigp[acmag] = 1
alter @vsign[acmag] = 1
alter @vsign[acphase] = 0
ac lin 1 50 50
let acm = mag(v(out)/v(sigp))
let cmrr = 20*log10(ac1.adm/acm)
echo "cmrr_db = $&cmrr"
.endc

.end
