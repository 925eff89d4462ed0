cowbird channel small-signal gain and band edges
* ------------------------------------------------------------------------
* ac.sp
* Channel gain at 10 Hz and both -3 dB edges
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
.include normal_state.inc

* ---------------------------------------------------------------- electrodes
* 300 mV of electrode offset on inp; half the drive on each lead
vsigp  sigp  0     dc 0.3 ac 0.5
vsign  sign  0     dc 0   ac 0.5 180
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.include gate_check.inc

.control
* supply current at the operating point
let idd_op = -i(vdd)*1e6
echo "op check: idd uA $&idd_op"

ac dec 20 1e-5 100k
write ac.raw v(out) v(sigp) v(sign)
let gain = db(v(out)/(v(sigp)-v(sign)))
meas ac gain_db find gain at=10
let edge = gain_db - 3
meas ac f3db_hz when gain=$&edge fall=last
meas ac flow_hz when gain=$&edge rise=1
.endc

.end
