* ------------------------------------------------------------------------
* channel_supplies.inc
* Supplies, vref and trim code 16
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* vdd carries an AC magnitude of 0, so a deck can alter it for supply
* rejection.
vdd    vdd   0     dc {vdd} ac 0
vdig   vdig  0     {vdig}
vref   vrefs 0     0.5
rref   vrefs vref  1k

* ---------------------------------------------------------------- code 16
rc0    code0 0     10k
rc1    code1 0     10k
rc2    code2 0     10k
rc3    code3 0     10k
rc4    code4 vdig  10k
