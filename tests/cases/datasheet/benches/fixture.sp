* Made-up fixture with the bias
xbias vdd 0 vcm ib bias
