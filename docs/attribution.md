# Where the extracted lane's eye goes: the loss by group of parasitics, and the changes it points to

Issue 28. The built lane's R-C netlist loses its eye at ss/85 C at every peaking code and at tt at every code but
one (`docs/extraction.md` section 6). This page takes the extraction apart: its parasitics sorted into groups, each
group taken out of the full extraction alone and then the groups one after another, every variant run in the
project's eye deck and its chain's small-signal deck beside the schematic lane; each stage's response before and
after extraction; where on the drawing the capacitance that matters sits; and the design changes it points to,
each estimated by a run of the netlist it would leave. Nothing is redrawn here (issues 36, 37, 18 and 16 do that).

**The run.** Every figure on this page comes from one command, run 2026-12-18 19:36-@END@ UTC on this 8-core
machine (eight ngspice runs side by side), from the working tree that became @COMMIT@:

    DIAL_PEAK_BUILD=/tmp/runs/att/build dial-peak bench attribution --build /tmp/runs/att/drv1 \
        --corners tt,ss85 --codes 5,3 --change-codes ss85=4:5

The build is a copy of the lane the test suite built at 2a5d5fa (`make test`, build/tests/build/drv1; the lane as
drawn has not changed since 8c027e1): DRC and LVS clean, R-C netlists at the nominal style (tt) and hrhc (ss85),
665 devices, 12511 resistors, 6310 capacitors. Every variant is simplified, held to the LVS netlist and wrapped
exactly as the extracted lane the benches use (resistors below 0.3 ohm shorted, `.option klu method=gear`:
`spec/process.yaml` extraction); the modulation code is 15 (8 mA), offset code 0 (both levels' trim at these
corners), each corner at the extracted lane's pick: tt code 5, ss85 code 3. Eye in % of each netlist's own
2 x Imod (its own static Imod, the modulation deck on that netlist), Dj in UI at 5 Gbps, PRBS-7. The command's
report (`build/reports/attribution.md`) holds every table below; the run took about @HOURS@ of wall time, 80
netlists, each extracted eye transient 150-650 s on one core.

@SECTIONS@
