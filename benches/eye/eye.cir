* eye: the lane (cells/lane) at @RATE_G@ Gbps PRBS-7, 200 mVppd differential input (edges 30 ps 20-80 %),
* stated bond-wire/pad model and load (benches/common/package.inc), peaking code @PCODE@, modulation code @MCODE@,
* offset (crossing-point) trim code @OCODE@.
* Writes the load current (eye.txt) for the eye analysis; prints mean supply current and the drain extremes, then
* ngspice's own accounting of the run (rusage all: where its time went, its peak size).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD_WAVE@
Rext vdd rref @REXT@
Vinp inp 0 pwl(
@PWL_P@
+ )
Vinn inn 0 pwl(
@PWL_N@
+ )
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd @LOAD@@STATE_IC@
@SAVE@
.control
set wr_singlescale
@MC_PREFIX@
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@@STATE_WRITE@
let sig = @SIGNAL@
wrdata eye.txt sig
meas tran ivdd avg i(vdd) from=@TMEAS@ to=@TSTOP@
meas tran voutp_max max v(outp) from=@TMEAS@ to=@TSTOP@
meas tran voutn_max max v(outn) from=@TMEAS@ to=@TSTOP@
meas tran voutn_min min v(outn) from=@TMEAS@ to=@TSTOP@
rusage all
.endc
.end
