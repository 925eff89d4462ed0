* ------------------------------------------------------------------------
* electrodes.inc
* Electrode impedance of both leads
* ------------------------------------------------------------------------

* The deck drives sigp and sign.
rep    sigp  inp   51k
cep    sigp  inp   47n
ren    sign  inn   51k
cen    sign  inn   47n
