cowbird channel power-up sequence with cowbird_control in the loop
* ------------------------------------------------------------------------
* cosim.sp
* Power-up sequence driven by the compiled control logic
* ------------------------------------------------------------------------

.option gmin=1e-15
* The output settle element's rectified fA, integrated on Cf, sets the
* baseline, so the charge must be kept to a tenth of the default tolerance.
.option reltol=1e-4

* ---------------------------------------------------------------- supplies
* vdd, vdig and vref ramp together over 10 ms
vdd    vdd   0     pwl(0 0 10m {vdd})
vdig   vdig  0     pwl(0 0 10m {vdig})
vref   vrefs 0     pwl(0 0 10m 0.5)
rref   vrefs vref  1k

* ---------------------------------------------------------------- host
* The 1.024 kHz clock is digital, with rising edges at whole periods. An
* analog clock would restart the step from a few ns at each of its 5000
* edges and cost three times the record. The host starts the clock once
* the supplies are up, at 10.5 ms, so the first edge, which puts the logic
* in reset, comes at 10.742 ms. A clock edge during the ramp could meet a
* rejected analog step, which d_cosim cannot take back.
* rst_n is released at 11 ms. load and restore_req are held low, so
* code_in is never taken.
vcntl  clock_set   0            0.5
aosc   clock_set   dosc         host_clock
.model host_clock d_osc(cntl_array=[0 1] freq_array=[1024 1024] duty_cycle=0.5
+      init_phase=180 rise_delay=1n fall_delay=1n)
aclk   [dosc den]  dclk         clock_gate
.model clock_gate d_and(rise_delay=1n fall_delay=1n)
ven    enable      0            pwl(0 0 10.5m 0 10.50001m {vdig})
vrst   rsth        0            pwl(0 0 11m 0 11.00001m {vdig})
rrst   rsth        rst_n        1k
rld    load        0            1k
rreq   restore_req 0            1k
rcin   code_in     0            1k
crst   rst_n       0            1p
cld    load        0            1p
creq   restore_req 0            1p
ccin   code_in     0            1p

* ---------------------------------------------------------------- control logic
* One threshold at half of vdig. A band between two thresholds would pass
* an unknown to the logic on every clock edge, and 0 to x to 1 is two
* rising edges in Verilog.
ain    [enable rst_n load restore_req code_in] [den drst dload dreq dcin] host_in
.model host_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1n fall_delay=1n)

* Ports in the order of the module, vectors most significant bit first
actl   [dclk drst dload dcin dcin dcin dcin dcin dreq]
+      [dc4 dc3 dc2 dc1 dc0 drgp drgn dsgp dsgn] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cowbird_control.vvp"] delay=1n

* Pins driven at vdig with 10 ns edges through 10 kOhm, as the recovery
* bench drives them. d_cosim holds the outputs low until the first clock
* edge puts the logic in reset.
aout   [dc4 dc3 dc2 dc1 dc0 drgp drgn dsgp dsgn]
+      [pc4 pc3 pc2 pc1 pc0 prgp prgn psgp psgn] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=10n t_fall=10n)
rc4    pc4         code4        10k
rc3    pc3         code3        10k
rc2    pc2         code2        10k
rc1    pc1         code1        10k
rc0    pc0         code0        10k
rrgp   prgp        restore_gp   10k
rrgn   prgn        restore_gn   10k
rsgp   psgp        settle_gp    10k
rsgn   psgn        settle_gn    10k

* ---------------------------------------------------------------- electrodes
* 5 mVpp at 20 Hz differential and 100 mVpp of 50 Hz common mode, on a
* 300 mV inp offset
voff   off   0     0.3
vcm    cm    off   dc 0 sin(0 50m 50)
vsigp  sigp  cm    dc 0 sin(0 1.25m 20)
vsign  sign  cmn   dc 0 sin(0 -1.25m 20)
vcmn   cmn   0     dc 0 sin(0 50m 50)
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

.control
set num_threads=1

* XSPICE devices lower trtol to 1 for the whole circuit. It is set back to
* ngspice's default of 7, so the channel keeps the step control of the
* recovery bench.
set xtrtol=7

* Restore ends 6 cycles after the release, at 16.6 ms, so output settle
* ends near 2.517 s. One signal period follows it. The step is capped at
* 200 us, 100 points a mains period.
save out vref xch.xlead.gp xch.xlead.gn restore_gp restore_gn settle_gp settle_gn rst_n
tran 200u 2.57 0 200u uic
write cosim.raw v(out) v(vref) v(xch.xlead.gp) v(xch.xlead.gn) v(restore_gp) v(restore_gn) v(settle_gp) v(settle_gn) v(rst_n)
.endc

.end
