cowbird channel full-swing transient
* ------------------------------------------------------------------------
* channel.sp
* 5 mVpp at 20 Hz on offset and mains common mode
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
.include normal_state.inc

* ---------------------------------------------------------------- electrodes
* 2.5 mVpp on each lead in antiphase (5 mVpp differential), 300 mV offset
* on inp, and 100 mVpp of 50 Hz common mode on both leads
vcm    cm    0     dc 0 sin(0 50m 50)
vsigp  sigp  cm    dc 0.3 sin(0 1.25m 20)
vsign  sign  cm    dc 0   sin(0 -1.25m 20)
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.include gate_check.inc

.control
* The step is capped at 40 us, 1250 points a signal period, where the
* products and THD read as at 20 us. The spectrum is taken from 0.2 to 0.3 s. By 0.2 s the
* baseline's start-up step has decayed to a slow ramp at every corner, and
* the spectrum removes that ramp.
tran 40u 0.3 0 40u
write channel.raw v(out) v(vref) v(sigp) v(sign)
.endc

.end
