* headroom: the lane's current sources at its operating point (spec/spec.yaml gates.headroom): modulation code @MCODE@,
* peaking code @PCODE@, offset code 0, the input idle (both sides at the common mode) and held at each level of the
* input row's 200 mVppd. Per point, VDS, VDSAT and the drain current of every device the gate names.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 @VINCM@
Vinn inn 0 @VINCM@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
@POINTS@
.endc
.end
