* idac_core full scale at dc
.include $ROOT/spice/idac_array.sp
.include $ROOT/spice/idac_core.sp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref iref_src 0 4u
rref iref_src iref 1k
vdump dump_src 0 {vhold}
rdump dump_src dump 10
vtest test_src 0 {vhold}
rtest test_src test 10
rload out 0 2.5k
vclk clk 0 0
vhi hi 0 {vddd}
xdut vdd vddd 0 iref out dump test clk hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idac_core
.control
op
print v(out) v(iref) v(xdut.vbc) v(xdut.c0) v(xdut.xarray.xu0.s) v(xdut.cb0) v(xdut.cb3) v(xdut.xarray.xsplit.s) i(vdd) i(vddd) i(vdump) i(vtest)
echo "fs_ua = $&v(out)"
.endc
.end
