* offset: static differential offset along the chain of the lane (cells/lane), inputs idle at the common mode,
* on Monte Carlo dies (model section @CORNER@: the kit's per-device mismatch). Lane netlist: @LANE@
* Each die: setseed + mc_source, op, then the offset after stage 1, after stage 4 and at the pre-driver output.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @BENCH_DIR@/common/package.inc
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 @VINCM@
Vinn inn 0 @VINCM@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
@DIES@
.endc
.end
