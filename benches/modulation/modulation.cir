* modulation: Imod for every modulation code, the lane (cells/lane) as drawn, OSA load at DC.
* For each code the input is held at +100 mV and then -100 mV differential; Imod is half the difference of
* the differential load current I(outn load) - I(outp load) between the two (spec row 'modulation').
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @BENCH_DIR@/common/package.inc
.param vdd=@VDD@ vcm=@VINCM@ vid=@VID@
Vdd vdd 0 {vdd}
Rext vdd rref @REXT@
Vinp inp 0 {vcm + vid/2}
Vinn inn 0 {vcm - vid/2}
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 outp outn rref vdd 0 lane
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
  alter vinp dc = @VINCM@ + @VID@ / 2
  alter vinn dc = @VINCM@ - @VID@ / 2
  op
  echo point $code
  let ipos = i(v.xload.vsn) - i(v.xload.vsp)
  print ipos v(xl.s) v(outp) v(outn) i(vdd)
  alter vinp dc = @VINCM@ - @VID@ / 2
  alter vinn dc = @VINCM@ + @VID@ / 2
  op
  let ineg = i(v.xload.vsn) - i(v.xload.vsp)
  print ineg
end
.endc
.end
