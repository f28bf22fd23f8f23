* stage_ss: the small-signal elements of one gain stage inside its chain, per Vctrl, for the hand analysis of the
* chain with the layout's wiring (hand.py, StageSS). Xdrv drives the DUT at the stage's own output common mode;
* Xnext loads it with the next stage's input; Xpre, the pre-driver, sits on the driver's outputs beside the DUT, so
* its input is measured at the common mode the last stage gives it; the output stage on the pre-driver's outputs, its
* common source held by a bench sink of the largest set modulation (@IMOD@ A) in place of the modulation DAC, its
* drains into the stated package and load. The triode pfets are forced one way (netlist.ac_oriented), as the
* small-signal benches force them.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @STAGE@
.include @PACKAGE@
.param vdd=@VDD@
Vdd vdd 0 {vdd}
Vc vctrl 0 0
Rext vdd rref @REXT@
Xb rref vmb vtb vdd 0 bias_mirror
Vip inp 0 @VINCM@
Vin inn 0 @VINCM@
Xdrv inp inn vctrl vtb ap an vdd 0 vdd vdd gain_stage
Xdut ap an vctrl vtb outp outn vdd 0 vdd vdd gain_stage
Xnext outp outn vctrl vtb np nn vdd 0 vdd vdd gain_stage
Xpre ap an vtb bp bn vdd 0 pre_driver
Xout bp bn outp2 outn2 s out_stage
Iout s 0 @IMOD@
Xload outp2 outn2 vdd osa_load
.control
foreach vc @VCTRLS@
  alter vc dc = $vc
  op
  echo point $vc
  print v(outp) v(bp) v(ap)
@PRINTS@
end
.endc
.end
