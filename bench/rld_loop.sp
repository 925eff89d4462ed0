cowbird right-leg drive loop gain and common-mode attenuation
* ------------------------------------------------------------------------
* rld_loop.sp
* Drive loop gain at rl and mains attenuation
* ------------------------------------------------------------------------

.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd}
vref   vrefs 0     0.5
rref   vrefs vref  1k
ibias  ibias_rld 0 100n

* ---------------------------------------------------------------- body
* 230 Vrms of mains through 2 pF, 325 V peak in the attenuation runs. The
* control section sets cbody and the rl electrode for each case.
vmains mains 0     dc 0 ac 0
cmains mains body  2p
cbody  body  0     400p

* ---------------------------------------------------------------- electrodes and lead inputs
rela   body  la    51k
cela   body  la    47n
rera   body  ra    51k
cera   body  ra    47n
rell   body  ll    51k
cell   body  ll    47n
cla    la    vref  20p
cra    ra    vref  20p
cll    ll    vref  20p
rerl   body  rlx   51k
cerl   body  rlx   47n

* ---------------------------------------------------------------- drive, opened at rl
.include ../spice/cowbird_rld.spice
xrld   vdd 0 la ra ll rl vref ibias_rld cowbird_rld
vinj   rlx   rl    dc 0 ac 0
iinj   0     rlx   dc 0 ac 0

* rl tied to vref through its electrode for the reference run
rtie   rlx   vref  1e15

.control
set num_threads=1
op
let rl_mv = 1e3*(v(rl) - v(vref))
echo "op check: rl from vref $&rl_mv mV, sense $&v(xrld.sense) integ $&v(xrld.integ)"
if abs(rl_mv) > 20
  echo "op check failed: rl is more than 20 mV from vref, so no figure is printed"
  quit
end

set ugf_min = 1e9
set ugf_max = 0
set pm_min = 1e9
set atten_min = 1e9

* ---------------------------------------------------------------- cases
* contact 1 wet (51k || 47n), 2 dry (1M || 4.7n), 3 resistive (1M)
foreach body 50p 400p
  alter cbody = $body
  foreach contact 1 2 3
    if $contact = 1
      set electrode = wet
      alter rerl = 51k
      alter cerl = 47n
    end
    if $contact = 2
      set electrode = dry
      alter rerl = 1meg
      alter cerl = 4.7n
    end
    if $contact = 3
      set electrode = resistive
      alter rerl = 1meg
      alter cerl = 1e-21
    end

    * voltage, then current injection
    alter vmains ac = 0
    alter iinj ac = 0
    alter vinj ac = 1
    ac dec 20 0.1 1meg
    let tv = -v(rl)/v(rlx)
    set vplot = $curplot
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 20 0.1 1meg
    let ti = i(vinj)/(1 - i(vinj))
    let loopgain = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(loopgain)
    let tph = 180/pi*cph(loopgain)

    * The return path gives a rising crossing near 1.5 Hz, so the unity
    * frequency is the last falling one.
    meas ac ugf when tdb=0 fall=last
    meas ac phase_ugf find tph at=ugf
    let pm = 180 + phase_ugf
    meas ac t50_db find tdb at=50
    meas ac f_return when tdb=0 rise=1
    set ugf_case = "$&ugf"
    set pm_case = "$&pm"
    set t50_case = "$&t50_db"
    set return_case = "$&f_return"

    * mains common mode at the pins, drive running, then rl tied to vref
    alter iinj ac = 0
    alter vmains ac = 325
    ac lin 1 50 50
    let cm_drive = abs((v(la) + v(ra) + v(ll))/3)
    set dplot = $curplot
    alter rtie = 1m
    ac lin 1 50 50
    let cm_tied = abs((v(la) + v(ra) + v(ll))/3)
    let atten = db(cm_tied/{$dplot}.cm_drive)
    let cm_mv = 1e3*{$dplot}.cm_drive
    let tied_mv = 1e3*cm_tied
    alter rtie = 1e15

    echo "case $body $electrode: unity $ugf_case Hz, margin $pm_case deg, loop gain at 50 Hz $t50_case dB, return crossing $return_case Hz, mains $&cm_mv mV pk against $&tied_mv mV pk tied, attenuation $&atten dB"
    if $ugf_case < $ugf_min
      set ugf_min = "$ugf_case"
    end
    if $ugf_case > $ugf_max
      set ugf_max = "$ugf_case"
    end
    if $pm_case < $pm_min
      set pm_min = "$pm_case"
    end
    if atten < $atten_min
      set atten_min = "$&atten"
    end
  end
end

* ---------------------------------------------------------------- figures
echo "ugf_min_hz = $ugf_min"
echo "ugf_max_hz = $ugf_max"
echo "pm_min_deg = $pm_min"
echo "atten_min_db = $atten_min"
.endc

.end
