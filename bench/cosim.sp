cowbird channel power-up sequence with cowbird_control in the loop
* ------------------------------------------------------------------------
* cosim.sp
* Power-up sequence driven by the compiled control logic
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
* vdd, vdig and vref ramp together over 10 ms
vdd    vdd   0     pwl(0 0 10m {vdd})
vdig   vdig  0     pwl(0 0 10m {vdig})
vref   vrefs 0     pwl(0 0 10m 0.5)
rref   vrefs vref  1k

* ---------------------------------------------------------------- host
* 1.024 kHz clock with 10 ns edges, first rising edge half a period in.
* rst_n is released at 11 ms, once vdd, vref and the bias have settled.
* load and restore_req are held low, so code_in is never taken.
vclk   clkh        0            pulse(0 {vdig} 488.28125u 10n 10n 488.27125u 976.5625u)
vrst   rsth        0            pwl(0 0 11m 0 11.00001m {vdig})
rclk   clkh        clk          1k
rrst   rsth        rst_n        1k
rld    load        0            1k
rreq   restore_req 0            1k
rcin   code_in     0            1k
cclk   clk         0            1p
crst   rst_n       0            1p
cld    load        0            1p
creq   restore_req 0            1p
ccin   code_in     0            1p

* ---------------------------------------------------------------- control logic
* One threshold at half of vdig. A band between two thresholds would pass
* an unknown to the logic on every clock edge, and 0 to x to 1 is two
* rising edges in Verilog.
ain    [clk rst_n load restore_req code_in] [dclk drst dload dreq dcin] host_in
.model host_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1n fall_delay=1n)

* Ports in the order of the module, vectors most significant bit first
actl   [dclk drst dload dcin dcin dcin dcin dcin dreq]
+      [dc4 dc3 dc2 dc1 dc0 drgp drgn dsgp dsgn] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cowbird_control.vvp"] delay=1n

* Pins driven at vdig with 10 ns edges through 10 kOhm, as the recovery
* bench drives them. d_cosim holds the outputs low until the first clock
* edge puts the logic in reset, 0.49 ms into the ramp. The bridge's levels
* are fixed, so from then on the high pins sit at the final vdig while the
* supplies still ramp.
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
rep    sigp  inp   51k
cep    sigp  inp   47n
ren    sign  inn   51k
cen    sign  inn   47n

* ---------------------------------------------------------------- channel
.include ../spice/cowbird_channel.spice
xch    vdd 0 inp inn vref out restore_gp restore_gn settle_gp settle_gn
+      code0 code1 code2 code3 code4 cowbird_channel
cload  out   0     10p

.control
set num_threads=1

* XSPICE devices lower trtol to 1 for the whole circuit. It is set back to
* ngspice's default of 7, so the channel keeps the step control of the
* recovery bench.
set xtrtol=7

* Restore ends 6 cycles after the release, near 16 ms, so output settle
* ends near 2.516 s. One signal period follows it. Each clock edge starts
* the step again from under a nanosecond, so the record takes about 3.5
* times the steps of the same sequence driven from PWL sources.
save out vref xch.gp xch.gn restore_gp restore_gn settle_gp settle_gn rst_n clk
tran 50u 2.57 0 50u uic
write cosim.raw v(out) v(vref) v(xch.gp) v(xch.gn) v(restore_gp) v(restore_gn) v(settle_gp) v(settle_gn) v(rst_n) v(clk)
.endc

.end
