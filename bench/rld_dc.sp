cowbird right-leg drive operating point and rail shorts
* ------------------------------------------------------------------------
* rld_dc.sp
* Drive operating point, supply current and rl shorts
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vref   vrefs 0     0.5
rref   vrefs vref  1k
ibias  ibias_rld 0 100n

* ---------------------------------------------------------------- body at rest, wet rl electrode
cbody  body  0     400p
cmains body  0     2p
rela   body  la    51k
cela   body  la    47n
rera   body  ra    51k
cera   body  ra    47n
rell   body  ll    51k
cell   body  ll    47n
rerl   body  rlx   51k
cerl   body  rlx   47n
cla    la    vref  20p
cra    ra    vref  20p
cll    ll    vref  20p

* ---------------------------------------------------------------- drive
.include ../spice/cowbird_rld.spice
xrld   vdd 0 la ra ll rl vref ibias_rld cowbird_rld
vrl    rl    rlx   0

* rail shorts, open until altered
vsvdd  svdd  vdd   0
rsvdd  rl    svdd  1e15
vsvss  svss  0     0
rsvss  rl    svss  1e15

.control
set num_threads=1
op
let rl_mv = 1e3*(v(rl) - v(vref))
let sense_mv = 1e3*(v(xrld.sense) - v(vref))
echo "op check: rl $&v(rl) vref $&v(vref) sense $&v(xrld.sense) integ $&v(xrld.integ) tail $&v(xrld.tail)"
echo "rl_error_mv = $&rl_mv"
echo "sense_error_mv = $&sense_mv"
set rl_first = "$&rl_mv"

* gmin raised a hundred times, so any pull of the high-impedance nodes
* by gmin shows as a shift of rl
option gmin=1e-13
op
let rl_gmin_mv = 1e3*(v(rl) - v(vref))
let shift = abs(rl_gmin_mv - $rl_first)
echo "rl_gmin_shift_mv = $&shift"
option gmin=1e-15

* The supply current is read from a transient, because a failed operating
* point falls back silently to one.
tran 10u 2m
let idd = -1e6*i(vdd)
meas tran idd_ua avg idd from=1m to=2m

* rail shorts
alter rsvdd = 1m
op
let ishort_vdd = 1e6*abs(i(vsvdd))
echo "short_vdd_ua = $&ishort_vdd"
alter rsvdd = 1e15

alter rsvss = 1m
op
let ishort_vss = 1e6*abs(i(vsvss))
echo "short_vss_ua = $&ishort_vss"
.endc

.end
