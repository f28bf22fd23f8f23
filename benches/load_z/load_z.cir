* load_z: small-signal impedance of the active-inductor load (load follower + triode pfet gate resistor),
* the leaf cells ai_load and triode_res as drawn (netlisted from cells/), or their extracted R-C netlists
* (subckts @AI_LOAD@ / @TRIODE_RES@). A bench sink holds the
* follower's DC current; 1 A AC is injected into the output node: Z = V(outp).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LOAD@
Vdd vdd 0 @VDD@
Vc vctrl 0 @VCTRL@
Xl outp outn g3 g4 vdd @AI_LOAD@
Xr g3 g4 vctrl vdd vdd vdd @TRIODE_RES@
Isink outp 0 dc @ILOAD@
Isinkn outn 0 dc @ILOAD@
Iac 0 outp dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
print v(outp)
* op values of the outp follower (M4) and its triode pfet (M6): one print per device finger
@OP_PRINTS@
ac dec 40 @FSTART@ @FSTOP@
wrdata load_z.txt real(v(outp)) imag(v(outp))
.endc
.end
