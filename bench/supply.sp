cowbird channel supply current
* ------------------------------------------------------------------------
* supply.sp
* Channel supply current from a transient
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
.include normal_state.inc

* ---------------------------------------------------------------- electrodes, at rest
vsigp  sigp  0     0.3
vsign  sign  0     0
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.include gate_check.inc

.control
* The current is read from a transient, because a failed operating point
* falls back silently to one.
tran 1u 2m 0 10u
let idd = -i(vdd)*1e6
meas tran idd_ua avg idd from=1m to=2m
.endc

.end
