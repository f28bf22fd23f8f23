* chain_bw: differential small-signal response of the N-stage gain chain (cells/gain_stage),
* each stage loaded by the next, the last by one dummy stage. The stages are gain_stage, or
* gain_stage_nopeak (triode pfets shorted: the plain 1/gm load, the bench's no-peaking reference).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @STAGE@
Vdd vdd 0 @VDD@
Vc vctrl 0 @VCTRL@
* bias as on chip: the bias_mirror cell with its one external resistor (bench element) from VDD to rref
Rext vdd rref @REXT@
Xb rref vmb vtb vdd 0 bias_mirror@SFX@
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
