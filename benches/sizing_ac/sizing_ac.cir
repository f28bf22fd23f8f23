* sizing_ac: the chain inside a model lane (benches/sizing.py: Vctrl forced by a source in place of the peaking DAC,
* the triode pfets forced one way as the small-signal benches force them): the differential small-signal response
* from the lane's input pins (at their common mode) to the last gain stage's outputs @OUTP@ / @OUTN@, which the lane's
* pre-driver loads, at each Vctrl of @VCTRLS@ (written to sizing_ac_<k>.txt: frequency, |v(@OUTP@) - v(@OUTN@)| per
* volt of differential input). Modulation code 15, offset code 0; the stated package and load of the eye bench.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 dc @VINCM@ ac 0.5
Vinn inn 0 dc @VINCM@ ac -0.5
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
set wr_singlescale
set wr_vecnames
@SWEEP@
.endc
.end
