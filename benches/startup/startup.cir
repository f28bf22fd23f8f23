* startup: VDD ramps from 0 to @VDD@ V in @TRISE@ s (inputs ramp with it to a held '1': +100 mV differential,
* half the input row's 200 mVppd);
* the bias, Vctrl and the output current must reach the values of the DC operating point at full VDD.
* The .op (sources at their DC values) gives the reference; the transient starts from all-zero sources.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 dc @VDD@ pwl(0 0 @TRISE@ @VDD@)
Rext vdd rref @REXT@
Vinp inp 0 dc @VINP_1@ pwl(0 0 @TRISE@ @VINP_1@)
Vinn inn 0 dc @VINN_1@ pwl(0 0 @TRISE@ @VINN_1@)
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
set wr_singlescale
op
print v(xl.vtb) v(rref) v(xl.vctrl) i(v.xload.vsn)
tran @TSTEP@ @TSTOP@
wrdata startup.txt v(vdd) v(xl.vtb) v(rref) v(xl.vctrl) i(v.xload.vsn)
.endc
.end
