cowbird channel output offset after power-up
* ------------------------------------------------------------------------
* offset.sp
* Output baseline after the power-up sequence, no input signal
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     pwl(0 0 10m {vdd})
vdig   vdig  0     pwl(0 0 10m {vdig})
vref   vrefs 0     pwl(0 0 10m 0.5)
rref   vrefs vref  1k

* ---------------------------------------------------------------- code 16
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k

* ---------------------------------------------------------------- power-up sequence
* restore through 12 ms, input settle 1536 and output settle 1024 cycles
* of 1.024 kHz, as in the recovery bench
vrgp   drgp  0     pwl(0 0 10m {vdig} 12m {vdig} 12.00001m 0)
vrgn   drgn  0     pwl(0 0 10m {vdig} 1.512 {vdig} 1.512000001 0)
vsgp   dsgp  0     pwl(0 0 12m 0 12.00001m {vdig} 1.512 {vdig} 1.512000001 0)
vsgn   dsgn  0     pwl(0 0 1.512 0 1.512000001 {vdig} 2.512 {vdig} 2.512000001 0)
rrgp   drgp  restore_gp 10k
rrgn   drgn  restore_gn 10k
rsgp   dsgp  settle_gp  10k
rsgn   dsgn  settle_gn  10k

* ---------------------------------------------------------------- electrodes, at rest
vsigp  sigp  0     0.3
vsign  sign  0     0
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1

* With no signal the step is capped at 1 ms. Between caps of 50 us and
* 2 ms the offset at tt read from -1.6 to +2.2 mV, small against the row's
* 25 mV.
save out vref
tran 1m 2.612 0 1m uic
meas tran out_mean avg v(out) from=2.512 to=2.612
meas tran vref_mean avg v(vref) from=2.512 to=2.612
let offset = 1e3*(out_mean - vref_mean)
echo "offset_mv = $&offset"
.endc

.end
