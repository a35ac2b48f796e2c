* ==================================================================================================
* quiet.ctl: a quiet transient for the baseline drift
* ==================================================================================================
* The benches whose own analyses are AC include this for OUT's baseline drift (design review D10).
.control
save v(out)
tran 5n 2.1u 0 10n
wrdata quiet.dat v(out)
.endc
