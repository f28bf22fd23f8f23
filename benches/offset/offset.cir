* offset: the lane's crossing-point (offset) trim. Input idle (both sides at the common mode), the static
* differential load current I(outn load) - I(outp load) for every offset code (signed: sign pin os, magnitude
* o3..o0). A balanced die crosses at zero; the trim picks the code whose idle current is nearest zero. (In the
* control language `>` redirects output: comparisons are written gt.)
* Peaking code @PCODE@, modulation code @MCODE@; a Monte Carlo die adds `setseed` and `mc_source` before the sweep.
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
@MC_PREFIX@
foreach code @CODES@
  let mag = abs($code)
  let b0 = (mag % 2) * @VDD@
  let b1 = (floor(mag / 2) % 2) * @VDD@
  let b2 = (floor(mag / 4) % 2) * @VDD@
  let b3 = (floor(mag / 8) % 2) * @VDD@
  let bs = ($code gt 0) * @VDD@
  alter vo0 dc = $&b0
  alter vo1 dc = $&b1
  alter vo2 dc = $&b2
  alter vo3 dc = $&b3
  alter vos dc = $&bs
  op
  echo point $code
  let idiff = i(v.xload.vsn) - i(v.xload.vsp)
  print idiff v(xl.tsp) v(xl.tsn)
end
.endc
.end
