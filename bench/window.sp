cowbird amplifier DC window
* ------------------------------------------------------------------------
* window.sp
* Saturation margins at 0.45 and 0.55 V common mode
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies, normal state
.include channel_supplies.inc
.include normal_state.inc

* ---------------------------------------------------------------- electrodes, at rest
vsigp  sigp  0     0.3
vsign  sign  0     0
.include electrodes.inc

* ---------------------------------------------------------------- channel
.include channel_instance.inc

* The common mode is moved with vref, which the feedback network carries to
* both gates. Four thermal voltages count as the edge of saturation. Diodes
* and the lower halves of the split-length devices, which work in triode by
* design, are left out.
but    ut    0     v = 8.617e-5*(temper + 273.15)

.control
set num_threads=1
let tail = vector(2)
let pair = vector(2)
let load = vector(2)
let source = vector(2)
let driver = vector(2)
let k = 0
set shunt = 0
foreach cm 0.45 0.55
  alter vref dc = $cm
  op
  let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
  let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))

  * Some mismatch samples at 0 C and 1.3 V defeat gmin and source stepping
  * and fall back to a transient op with the gates off vref. The op is then
  * taken again with a shunt of a few aS on every node, as in the noise bench.
  foreach trial 1e-18 3e-18 1e-17
    if abs(gp_mv) > 2 or abs(gn_mv) > 2
      option gshunt=$trial
      set shunt = $trial
      op
      let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
      let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))
    end
  end
  let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "op check: cm $cm ibias uA $&ibias_op gn-gp $&v(xch.xlead.gn) $&v(xch.xlead.gp) out vref $&v(out) $&v(vref) pbias $&v(xch.xlead.pbias) node shunt $shunt S"

  * gates on vref
  echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
  if abs(gp_mv) > 2 or abs(gn_mv) > 2
    echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
    quit
  end

  let edge = 4*v(ut)
  let tail[k] = v(vdd) - v(xch.xlead.xota.tail) - edge
  let pair[k] = vecmin(v(xch.xlead.xota.tail) - v(xch.xlead.o1)) - edge
  let pairn = v(xch.xlead.xota.tail) - v(xch.xlead.dn) - edge
  if pairn < pair[k]
    let pair[k] = pairn
  end
  let load[k] = v(xch.xlead.o1) - v(xch.xlead.xota.split) - edge
  let source[k] = v(vdd) - v(out) - edge
  let driver[k] = v(out) - v(xch.xlead.xout.dsplit) - edge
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
