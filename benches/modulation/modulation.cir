* modulation: Imod for every modulation code, the lane (cells/lane) as drawn, OSA load at DC.
* For each code the input is held at a '1' (inp - inn = +100 mV) and then a '0' (-100 mV): the two levels of the
* input row's 200 mVppd. Imod is half the difference of the differential load current I(outn load) - I(outp load)
* between the two (spec row 'modulation').
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@@STATE_IC@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 @VINP_1@
Vinn inn 0 @VINN_1@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
foreach code @CODES@
  let b0 = ($code % 2) * @VDD@
  let b1 = (floor($code / 2) % 2) * @VDD@
  let b2 = (floor($code / 4) % 2) * @VDD@
  let b3 = (floor($code / 8) % 2) * @VDD@
  alter vm0 dc = $&b0
  alter vm1 dc = $&b1
  alter vm2 dc = $&b2
  alter vm3 dc = $&b3
  alter vinp dc = @VINP_1@
  alter vinn dc = @VINN_1@
  op
  echo point $code
  let ipos = i(v.xload.vsn) - i(v.xload.vsp)
  print ipos v(xl.s) v(outp) v(outn) i(vdd)
  alter vinp dc = @VINP_0@
  alter vinn dc = @VINN_0@
  op
  let ineg = i(v.xload.vsn) - i(v.xload.vsp)
  print ineg
end@STATE_WRITE@
.endc
.end
