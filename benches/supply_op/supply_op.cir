* supply_op: the DC current every leaf instance of the lane draws from vdd and returns to vss (issue 15: the
* layout's supply straps are sized for it). The lane is the generated top with a 0 V probe on every instance pin
* on vdd / vss (compile/spice_top.write_probed_top): i(v.xl.vp_<inst>_<pin>) > 0 is the current drawn from vdd
* (pin on vdd) or returned to vss (pin on vss). Modulation code @MCODE@ (the largest current), peaking code @PCODE@,
* offset code @OCODE@, the input held at a static '1' (inp - inn = +100 mV), stated OSA load (package.inc), .op.
* Bench-only sense sources: Vlane_vdd / Vlane_vss carry the lane's own vdd / vss pin currents, Vrref the external
* bias resistor's current into rref; the supply Vdd also feeds Rext and the OSA load.
.lib @MODEL_LIB@ @CORNER@
.temp @TEMP@
.include @LANE@
.include @PACKAGE@
Vdd vdd 0 @VDD@
Vlane_vdd vdd vdd_lane 0
Vlane_vss vss_lane 0 0
Rext vdd rx @REXT@
Vrref rx rref 0
Vinp inp 0 @VINP_1@
Vinn inn 0 @VINN_1@
@CODE_SOURCES@
XL inp inn p0 p1 p2 p3 m0 m1 m2 m3 o0 o1 o2 o3 os outp outn rref vdd_lane vss_lane @TOP@
Xload outp outn vdd osa_load
.control
op
echo supply_op @CORNER@ @TEMP@
let isupply = -i(vdd)
let ilane_vdd = i(vlane_vdd)
let ilane_vss = i(vlane_vss)
let irref = i(vrref)
let iload = i(v.xload.vsp) + i(v.xload.vsn)
print isupply ilane_vdd ilane_vss irref iload
print v(xl.s) v(outp) v(outn) v(xl.vtb) v(xl.vmb)
@PRINT_PROBES@
.endc
.end
