cowbird_bias start-up from a 0 V supply ramp
* ------------------------------------------------------------------------
* startup.sp
* Bias start-up after a 10 ms supply ramp
* ------------------------------------------------------------------------

.option gmin=1e-15

* ------------------------------------------------------------ supplies
Vsupply  vdd    0      PWL(0 0 10m {vdd})
* vdig stays low until 12 ms, so the core first starts at code 0
Vdig     vdig   0      PWL(0 0 12m 0 14m {vdig})

* ------------------------------------------------------------ code 16
Rcode4   vdig   code4  10k
Rcode3   code3  0      10k
Rcode2   code2  0      10k
Rcode1   code1  0      10k
Rcode0   code0  0      10k

* ------------------------------------------------------------ bias
Xdut     vdd 0 code0 code1 code2 code3 code4 ibias cowbird_bias

* ------------------------------------------------------------ OTA diode stand-in
Vprobe   diode  ibias  0
Xload    diode  diode  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 10u 20m

.control
run

* settled values at the end
let last      = length(time) - 1
let ibias_ua  = 1e6 * i(vprobe)[last]
let core_ua   = -1e6 * i(vsupply)[last] - ibias_ua
let ibias_v   = v(ibias)[last]
let ng_v      = v(xdut.ng)[last]
let start_v   = v(xdut.st)[last]

* current at 11 ms, code 0 with vdig still low
set tranplot  = $curplot
linearize i(vprobe)
let code0_ua  = 1e6 * i(vprobe)[1100]
set code0     = $&code0_ua
setplot $tranplot

echo "operating point at 20 ms: ibias node $&ibias_v V, ng $&ng_v V, start node $&start_v V, core supply $&core_ua uA, current at 11 ms (code 0) $code0 uA"
echo "ibias_ua = $&ibias_ua"
.endc

.end
