gate_network: two gates with lossy networks for the gate noise test
* ------------------------------------------------------------------------
* gate_network.sp
* Reference spectra for the gate noise test
* ------------------------------------------------------------------------
* The gate resistors are noiseless in the channel and noisy in its copy, so
* the copy's input noise is the sum that the admittance method has to
* reproduce. The raw files are written as text, and named .txt because the
* tree ignores *.raw.

.temp 70

* ---------------------------------------------------------------- input
vsig   sigp  sign  dc 0 ac 1
vsign  sign  0     0

* ---------------------------------------------------------------- channel, gate resistors noiseless
rap    sigp  ap    100k
ran    sign  an    100k
cinp   ap    gp    17.9p
cinn   an    gn    17.9p
rgp    gp    0     1e12 noisy=0
rsp    gp    sp    2e11 noisy=0
csp    sp    0     2p
rgn    gn    0     5e11 noisy=0
eout   out   0     gp gn 100

* ---------------------------------------------------------------- copy, every resistor noisy
rapr   sigp  apr   100k
ranr   sign  anr   100k
cinpr  apr   gpr   17.9p
cinnr  anr   gnr   17.9p
rgpr   gpr   0     1e12
rspr   gpr   spr   2e11
cspr   spr   0     2p
rgnr   gnr   0     5e11
eoutr  outr  0     gpr gnr 100

* ---------------------------------------------------------------- gate network replicas
vygp   ygp   0     dc 0 ac 0
rgpy   ygp   0     1e12
rspy   ygp   spy   2e11
cspy   spy   0     2p
vygn   ygn   0     dc 0 ac 0
rgny   ygn   0     5e11

* ---------------------------------------------------------------- gate current injection
iigp   0     gp    dc 0 ac 0
iign   0     gn    dc 0 ac 0

.control
set num_threads=1
set filetype=ascii

noise v(out) vsig dec 20 0.1 1k
setplot noise1
write gate_network_noise.txt inoise_spectrum onoise_spectrum
noise v(outr) vsig dec 20 0.1 1k
setplot noise3
write gate_network_reference.txt inoise_spectrum

ac dec 20 0.1 1k
let gain = v(out)
set gain_plot = $curplot
alter vsig acmag = 0
alter vygp acmag = 1
ac dec 20 0.1 1k
let y = -i(vygp)
set ygp_plot = $curplot
alter vygp acmag = 0
alter vygn acmag = 1
ac dec 20 0.1 1k
let y = -i(vygn)
set ygn_plot = $curplot
alter vygn acmag = 0
alter iigp acmag = 1
ac dec 20 0.1 1k
let zout = v(out)
set zgp_plot = $curplot
alter iigp acmag = 0
alter iign acmag = 1
ac dec 20 0.1 1k
let z_gn = v(out)/{$gain_plot}.gain
let z_gp = {$zgp_plot}.zout/{$gain_plot}.gain
let y_gp = {$ygp_plot}.y
let y_gn = {$ygn_plot}.y
settype admittance y_gp y_gn
settype impedance z_gp z_gn
write gate_network_gate.txt y_gp y_gn z_gp z_gn
.endc

.end
