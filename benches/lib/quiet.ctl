* ==================================================================================================
* quiet.ctl: a quiet transient for the baseline drift
* ==================================================================================================
* A short quiet transient from the operating point, for the baseline drift of OUT (design review
* D10) in the benches whose own analyses are AC: writes quiet.dat.
.control
save v(out)
tran 5n 2.1u 0 10n
wrdata quiet.dat v(out)
.endc
