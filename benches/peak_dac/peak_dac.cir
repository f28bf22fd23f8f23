* peak_dac: Vctrl for every peaking code, the lane (cells/lane) as drawn, input at rest.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Rext vdd rref @REXT@
Vinp inp 0 @VINCM@
Vinn inn 0 @VINCM@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd 0 lane
Xload outp outn vdd osa_load
.control
foreach code @CODES@
  let b0 = ($code % 2) * @VDD@
  let b1 = (floor($code / 2) % 2) * @VDD@
  let b2 = (floor($code / 4) % 2) * @VDD@
  let b3 = (floor($code / 8) % 2) * @VDD@
  alter vp0 dc = $&b0
  alter vp1 dc = $&b1
  alter vp2 dc = $&b2
  alter vp3 dc = $&b3
  op
  echo point $code
  print v(xl.vctrl) v(rref) v(xl.vtb)
end
.endc
.end
