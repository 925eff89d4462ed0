cowbird amplifier DC window
* ------------------------------------------------------------------------
* window.sp
* Saturation margins at 0.45 and 0.55 V common mode
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vdig   vdig  0     {vdig}
vref   vrefs 0     0.45
rref   vrefs vref  1k

* ---------------------------------------------------------------- code 16, normal state
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
rrgp   restore_gp 0 10k
rrgn   restore_gn 0 10k
rsgp   settle_gp  0 10k
rsgn   settle_gn  0 10k

* ---------------------------------------------------------------- electrodes, at rest
vsigp  sigp  0     0.3
vsign  sign  0     0
rep    sigp  inp   51k
cep    sigp  inp   47n
ren    sign  inn   51k
cen    sign  inn   47n

* ---------------------------------------------------------------- channel
.include ../spice/cowbird_channel.spice
* The common mode is moved with vref, which the feedback network carries to
* both gates. Four thermal voltages count as the edge of saturation. Diodes
* and the lower halves of the split-length devices, which work in triode by
* design, are left out.
xch    vdd 0 inp inn vref out restore_gp restore_gn settle_gp settle_gn
+      code0 code1 code2 code3 code4 cowbird_channel
cload  out   0     10p
but    ut    0     v = 8.617e-5*(temper + 273.15)

.control
set num_threads=1
let tail = vector(2)
let pair = vector(2)
let load = vector(2)
let source = vector(2)
let driver = vector(2)
let k = 0
foreach cm 0.45 0.55
  alter vref dc = $cm
  op
  let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "op check: cm $cm ibias uA $&ibias_op gn-gp $&v(xch.gn) $&v(xch.gp) out vref $&v(out) $&v(vref) pbias $&v(xch.pbias)"

  * gates on vref
  let gp_mv = 1e3*(v(xch.gp) - v(vref))
  let gn_mv = 1e3*(v(xch.gn) - v(vref))
  echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
  if abs(gp_mv) > 2 or abs(gn_mv) > 2
    echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
    quit
  end

  let edge = 4*v(ut)
  let tail[k] = v(vdd) - v(xch.xota.tail) - edge
  let pair[k] = vecmin(v(xch.xota.tail) - v(xch.o1)) - edge
  let pairn = v(xch.xota.tail) - v(xch.xota.dn) - edge
  if pairn < pair[k]
    let pair[k] = pairn
  end
  let load[k] = v(xch.o1) - v(xch.xota.split) - edge
  let source[k] = v(vdd) - v(out) - edge
  let driver[k] = v(out) - v(xch.xout.dsplit) - edge
  let k = k + 1
end
let tail_margin_mv = 1000*vecmin(tail)
let pair_margin_mv = 1000*vecmin(pair)
let load_margin_mv = 1000*vecmin(load)
let source_margin_mv = 1000*vecmin(source)
let driver_margin_mv = 1000*vecmin(driver)
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "driver_margin_mv = $&driver_margin_mv"
.endc

.end
