* Made-up start-up deck of the bias alone
xdut vdd 0 vcm ib bias
.end
