* load_z: small-signal impedance of the active-inductor load (load follower + triode pfet gate resistor),
* the leaf cells ai_load and triode_res as drawn (netlisted from cells/). A bench sink holds the
* follower's DC current; 1 A AC is injected into the output node: Z = V(outp).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LOAD@
Vdd vdd 0 @VDD@
Vc vctrl 0 @VCTRL@
Xl outp outn g3 g4 vdd ai_load
Xr g3 g4 vctrl vdd triode_res
Isink outp 0 dc @ILOAD@
Isinkn outn 0 dc @ILOAD@
Iac 0 outp dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
print v(outp)
print @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xl.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print @m.xr.xm6.msky130_fd_pr__pfet_01v8[gds] @m.xr.xm6.msky130_fd_pr__pfet_01v8[cdb] @m.xr.xm6.msky130_fd_pr__pfet_01v8[cgd] @m.xr.xm6.msky130_fd_pr__pfet_01v8[cgdo]
ac dec 40 @FSTART@ @FSTOP@
wrdata load_z.txt real(v(outp)) imag(v(outp))
.endc
.end
