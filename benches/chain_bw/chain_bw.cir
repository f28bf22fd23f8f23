* chain_bw: differential small-signal response of the N-stage gain chain (cells/gain_stage),
* each stage loaded by the next, the last by one dummy stage. The stages are gain_stage, or
* gain_stage_nopeak (triode pfets shorted: the plain 1/gm load, the bench's no-peaking reference).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @STAGE@
.include @BENCH_DIR@/common/tail_bias.inc
Vdd vdd 0 @VDD@
Vc vctrl 0 @VCTRL@
Xb vtb vdd 0 bench_tail_bias iref=@ITAIL@
Xbp vbp vdd 0 bench_bleed_bias ibleed=@IBLEED@
Vip o0p 0 dc @VINCM@ ac 0.5
Vin o0n 0 dc @VINCM@ ac -0.5
@CHAIN@
.control
set wr_singlescale
set wr_vecnames
op
print v(@OUTP@) v(@OUTN@)
ac dec 40 1e6 50e9
wrdata chain_bw.txt mag(v(@OUTP@)-v(@OUTN@))
.endc
.end
