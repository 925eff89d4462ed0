* ------------------------------------------------------------------------
* normal_state.inc
* Restore and settle pins held low
* ------------------------------------------------------------------------

rrgp   restore_gp 0 10k
rrgn   restore_gn 0 10k
rsgp   settle_gp  0 10k
rsgn   settle_gn  0 10k
