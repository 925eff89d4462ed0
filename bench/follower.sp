cowbird OTA and output stage as a unity-gain follower
* ------------------------------------------------------------------------
* follower.sp
* Input offset of the channel's amplifier, per mismatch sample
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
vref   vref  0     0.5

* ---------------------------------------------------------------- code 16
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k

* ---------------------------------------------------------------- amplifier
* The blocks stand in the channel's order, so each mismatch sample draws
* the same devices as the channel does under the same seed.
.subckt cowbird_follower vdd vss vref out code0 code1 code2 code3 code4
xbias  vdd vss code0 code1 code2 code3 code4 ibias  cowbird_bias
xota   vdd vss vref out o1 dn out ibias pbias      cowbird_ota
xout   vdd vss o1 out pbias vss dn                 cowbird_output
.ends cowbird_follower

xch    vdd 0 vref out code0 code1 code2 code3 code4 cowbird_follower
cload  out   0     10p

.control
set num_threads=1
op
let offset = 1e3*(v(out) - v(vref))
let term = 118*offset
echo "ota_offset_mv = $&offset"
echo "offset_term_mv = $&term"
.endc

.end
