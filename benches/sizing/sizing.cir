* sizing: the static figures of a model lane (benches/sizing.py: the schematic cells at any stage count and sizes,
* a build's wiring capacitance) at modulation code 15 and 0, the input held at each level of the input row's
* 200 mVppd and of @VPPD_LOW@ mVppd (the chain's gain margin): the two load currents and the supply current per point.
* Imod = half the difference of I(outn load) - I(outp load) between the two levels; the output pair's switching
* share = the on side's load current over both sides'.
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
.endc
.end
