* chain_bw_lane: the gain chain inside the lane, with the lane's own bias, peaking DAC and pre-driver around it:
* the differential small-signal response from the lane's input pins (at their common mode) to the last gain
* stage's outputs @OUTP@ / @OUTN@, which the lane's pre-driver loads as on chip. The lane is @LANE_CELL@: the
* schematic lane (cells/lane), the built lane's extracted netlist in its place, or the schematic lane with its
* triode pfets shorted (no peaking, the reference). The peaking DAC drives Vctrl from its code pins, as on chip;
* per code of @CODES@ the code pins are altered and the ac sweep written to chain_bw_<code>.txt (frequency,
* |v(@OUTP@) - v(@OUTN@)| per volt of differential input). Modulation code @MCODE@, offset code 0; the stated
* package and load of the eye bench (benches/common/package.inc).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 dc @VINCM@ ac 0.5
Vinn inn 0 dc @VINCM@ ac -0.5
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 @LANE_CELL@
Xload outp outn vdd osa_load
.control
set wr_singlescale
set wr_vecnames
@SWEEP@
.endc
.end
