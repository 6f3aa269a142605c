* Made-up noise deck that holds the core through a fixture
.include fixture.sp
xdut vdd 0 in_p in_n tia_p tia_n
+ vcm core
.end
