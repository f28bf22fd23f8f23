* sizing: the operating point of a model lane (benches/sizing.py: the schematic cells at any stage count and sizes,
* a build's wiring capacitance) at modulation code 15 and 0, the input held at each level of the input row's
* 200 mVppd and of @VPPD_LOW@ mVppd (the chain's gain margin): Imod = half the difference of the differential
* load current between the two levels; at code 15 with the input at '1', every MOS device's VDS, VDSAT and drain
* current (the current sources' headroom) and the supply current.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 @VINP_1@
Vinn inn 0 @VINN_1@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
@POINTS@
alter vm0 dc = @VDD@
alter vm1 dc = @VDD@
alter vm2 dc = @VDD@
alter vm3 dc = @VDD@
alter vinp dc = @VINP_1@
alter vinn dc = @VINN_1@
op
echo point devices
print i(vdd) v(xl.s) v(xl.vtb) v(xl.vctrl)
@DEVICE_PRINTS@
.endc
.end
