* stage_op: operating point of one gain stage inside the chain, over Vctrl.
* Xdrv drives the DUT with the stage's own output common mode; Xnext loads it with the next stage's input.
* Prints, per Vctrl, the .op values the hand analysis (dial-peak hand) needs. The follower gates' DC level (sp, sn)
* is VDD, as in every stage but the lane's first (offset trim at code 0 gives the same).
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @STAGE@
.param vdd=@VDD@
Vdd vdd 0 {vdd}
Vc vctrl 0 0
* bias as on chip: the bias_mirror cell with its one external resistor (bench element) from VDD to rref
Rext vdd rref @REXT@
Xb rref vmb vtb vdd 0 bias_mirror@SFX@
Vip inp 0 @VINCM@
Vin inn 0 @VINCM@
Xdrv inp inn vctrl vtb ap an vdd 0 vdd vdd @SUBCKT@
Xdut ap an vctrl vtb outp outn vdd 0 vdd vdd @SUBCKT@
Xnext outp outn vctrl vtb np nn vdd 0 vdd vdd @SUBCKT@
.control
foreach vc @VCTRLS@
  alter vc dc = $vc
  op
  echo point $vc
  print v(outp) v(xdut.tail) v(ap) v(xdut.g4)
  print @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]
  print @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[cgb] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  print @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs]
  print @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  print @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cdb]
  print @m.xdut.xtail.xm7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xtail.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xtail.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xtail.xm7.msky130_fd_pr__nfet_01v8_lvt[gds]
  print @m.xdut.xres.xm6.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xres.xm6.msky130_fd_pr__pfet_01v8[cdb] @m.xdut.xres.xm6.msky130_fd_pr__pfet_01v8[cgd] @m.xdut.xres.xm6.msky130_fd_pr__pfet_01v8[cgdo]
  print @m.xnext.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xload.xm4.msky130_fd_pr__nfet_01v8_lvt[csb] @m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[cdb]
  print i(vdd) v(xb.nr) v(vtb) v(rref)
  print @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[cdb] @m.xdut.xka.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
end
.endc
.end
