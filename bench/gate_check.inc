* ------------------------------------------------------------------------
* gate_check.inc
* Operating point of the channel and its gates
* ------------------------------------------------------------------------

* Included ahead of the deck's own .control block, which then starts from
* this operating point (op1). A run whose gates sit more than 2 mV from
* vref quits here and prints no figure.
.control
set num_threads=1
op
let ibias_op = 1e6*@m.xch.xbias.xn3u.msky130_fd_pr__nfet_01v8_lvt[id]
echo "op check: ibias uA $&ibias_op gn-gp $&v(xch.xlead.gn) $&v(xch.xlead.gp) out vref $&v(out) $&v(vref) pbias $&v(xch.xlead.pbias)"

* gates on vref
let gp_mv = 1e3*(v(xch.xlead.gp) - v(vref))
let gn_mv = 1e3*(v(xch.xlead.gn) - v(vref))
echo "gate check: gp $&gp_mv mV gn $&gn_mv mV from vref"
if abs(gp_mv) > 2 or abs(gn_mv) > 2
  echo "gate check failed: a gate is more than 2 mV from vref, so no figure is printed"
  quit
end
.endc
