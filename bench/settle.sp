cowbird channel settle time constants
* ------------------------------------------------------------------------
* settle.sp
* Small-signal time constants in input and output settle
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, input settle
.include channel_supplies.inc
vrgp   drgp  0     0
vrgn   drgn  0     {vdig}
vsgp   dsgp  0     {vdig}
vsgn   dsgn  0     0
rrgp   drgp  restore_gp 10k
rrgn   drgn  restore_gn 10k
rsgp   dsgp  settle_gp  10k
rsgn   dsgn  settle_gn  10k

* ---------------------------------------------------------------- electrodes
vsigp  sigp  0     dc 0.3 ac 0.5
vsign  sign  0     dc 0   ac 0.5 180
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1

* input settle: gp high-pass through its settle element, out held
op
echo "op check: input settle gp $&v(xch.xlead.gp) gn $&v(xch.xlead.gn) out $&v(out) vref $&v(vref)"
ac dec 40 1e-3 100
let hgp = mag(v(xch.xlead.gp)/v(sigp))
let hgp_db = db(hgp)
let edge_gp = hgp_db[length(hgp_db) - 1] - 3
meas ac fgp_hz when hgp_db=$&edge_gp rise=1
let tau_gp = 1/(2*pi*fgp_hz)
echo "tau_gp_s = $&tau_gp"
* input settle count that takes a 50 mV common-mode error under 5 mV
let count_input = ceil(1024*tau_gp*ln(10))
echo "count_input_needed = $&count_input"

* output settle: the channel's low band edge through the gn settle element
let vhigh = op1.vdig
alter vrgn dc = 0
alter vsgp dc = 0
alter vsgn dc = $&vhigh
op
echo "op check: output settle gp $&v(xch.xlead.gp) gn $&v(xch.xlead.gn) out $&v(out) vref $&v(vref)"
ac dec 40 1e-3 100
let gain = db(v(out)/(v(sigp)-v(sign)))
let edge_out = gain[length(gain) - 1] - 3
meas ac fout_hz when gain=$&edge_out rise=1
let tau_out = 1/(2*pi*fout_hz)
echo "tau_out_s = $&tau_out"
* output settle count that takes a 250 mV baseline error under 25 mV
let count_output = ceil(1024*tau_out*ln(10))
echo "count_output_needed = $&count_output"
.endc

.end
