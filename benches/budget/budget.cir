* budget: gain and swing budget of the lane's signal path (cells/lane) at VDD = @VDD@ V, peaking code @PCODE@,
* modulation code @MCODE@, OSA load. Three parts in one run:
*  1. .op at balance (both inputs at the common mode): gm and gds of each of the @STAGES@ stages' input pair and load
*     follower, and of the pre-driver's pair, with its load, for the hand gains; then .ac (differential 1 V at the input): the gain and -3 dB
*     bandwidth at each stage output, the pre-driver output and the load current.
*  2. .op with the input held at its two levels (+/-100 mV differential): the static swing at each node and the
*     share of the modulation current the output pair steers.
*  3. .tran, PRBS-7 at the input row's 200 mVppd: the peak-to-peak differential swing at each node.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 dc @VINCM@ ac 0.5 pwl(
@PWL_P@
+ )
Vinn inn 0 dc @VINCM@ ac -0.5 pwl(
@PWL_N@
+ )
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
set wr_singlescale
set wr_vecnames
op
echo point balance
@BALANCE_PRINTS@
print @m.xl.xpre.xm1.@NLVT@[gm] @m.xl.xpre.xm1.@NLVT@[gds] @m.xl.xpre.xm1.@NLVT@[id] v(xl.bp)
print v(xl.x1.tail) v(xl.x@STAGES@.tail) v(xl.xpre.tail)
ac dec 40 1e6 20e9
@AC_LETS@
let gb = mag(v(xl.bp) - v(xl.bn))
let gi = mag(i(v.xload.vsn) - i(v.xload.vsp))
wrdata budget_ac.txt @AC_VECS@ gb gi
alter vinp dc = @VINP_1@
alter vinn dc = @VINN_1@
op
echo point one
@DIFF_LETS@
let db = v(xl.bp) - v(xl.bn)
let ion = i(v.xload.vsn)
let ioff = i(v.xload.vsp)
print @DIFF_VECS@ db ion ioff
alter vinp dc = @VINCM@
alter vinn dc = @VINCM@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@DIFF_LETS@
let db = v(xl.bp) - v(xl.bn)
let di = i(v.xload.vsn) - i(v.xload.vsp)
@PP_MEAS@
meas tran ppb pp db from=@TMEAS@ to=@TSTOP@
meas tran ppi pp di from=@TMEAS@ to=@TSTOP@
.endc
.end
