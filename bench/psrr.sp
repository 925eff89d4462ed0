cowbird channel supply rejection at 50 Hz
* ------------------------------------------------------------------------
* psrr.sp
* Differential gain over supply gain at 50 Hz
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
* differential, then the supply alone
ac lin 1 50 50
let adm = mag(v(out)/(v(sigp)-v(sign)))
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 50 50
let avdd = mag(v(out)/v(vdd))
let psrr = 20*log10(ac1.adm/avdd)
echo "psrr_db = $&psrr"
.endc

.end
