# dial-peak

A Python compiler for multi-lane CML laser (VCSEL) and line drivers on the open SKY130 kit. Each gain stage
is a differential pair with an all-transistor active-inductor load (an nfet_01v8_lvt follower whose gate
resistor is a triode pfet; Vctrl sets the peaking), running at 1.5 V.

**Set up and run the main job** (the spec table with each row's state, then every bench at tt, ss/85 C and
ff/-40 C, the trim, the supply step, the 30-run Monte Carlo, the leaf cells' DRC/LVS/extraction, the lane laid
out whole (`build --lanes 1`) and the extracted benches, to the end; it closes with one summary of every check and the list of figures not yet met,
and exits non-zero only for a failing figure that list does not hold):

    make demo

**Set up and run the tests** (CI runs `.ci/run`: a HOME of its own, the tools and `$PDK_ROOT/sky130A` checked first, the open list, then this):

    make test

Both create `.venv`, install the project and its Python packages (click, numpy, scipy, matplotlib, PyYAML,
rich, pytest) from PyPI, and need on the machine: ngspice, xschem, magic, netgen, klayout and `$PDK_ROOT` holding sky130A;
the tests also use GNU patch (`.ci/run` installs it when it is missing).
Every package the requirement names was served; none was replaced. The main job writes only under `build/`
(`DIAL_PEAK_BUILD` moves it; the tests use `build/tests/`, so both can run side by side).

**No simulation runs twice.** A run is known by its content: the filled deck, its `.spiceinit`, every file it
includes (netlists, the package model, the kit's model library followed down through its `.include`s) and the
ngspice executable. A run that ended well is stored once in `build/runs/<key>/`; the same content asked for again,
in the same command or a later one on the same build folder, is read from there and starts no simulator; any
change of content runs again (`tests/test_run_store.py` holds both sides). All runs of a command share one worker
per core the process may use (its affinity mask: `taskset` is honoured), one ngspice thread each, and benches that
do not wait on each other ask for their runs at once. Ctrl-C stops the batch at once: the running simulators are
killed, no queued run starts, and no folder of the stopped batch is left to be read as a result.

**CI time** (`.ci/run` on a clean clone, empty HOME, pinned to 2 cores with `taskset -c 0,1`): 58 min 09 s and
46 min 52 s at a259ed4 (232 tests), 56 min 17 s at b767160 (434 tests), 43 min 24 s at 943a6ac (453 passed,
2026-12-17; the run store, the batches and the short forms); 20 min 20 s and 17 min 59 s at afe1a38 (468 passed
both times, 2026-12-18; the eye transients' 3 ps step, the extracted out_stage's ring strapped); 27 min 31 s and
26 min 36 s at 68df1a2 (472 passed both times, 2026-12-18; the trim's and the dies' walks back, the faults as patches);
48 min 59 s at 1bb2a92 (2026-12-21, the other cores busy; the extracted eye at three corners); 55 min 56 s at 3963736
and 46 min 01 s at 69edf88 (2026-12-21, the other six cores busy with issue 44's runs); 48 min 33 s at 179955e and
51 min 22 s at 61c77ca (2026-12-21, the settling run and the head start in processes; other runs on the other cores,
a second CI run beside the second: docs/eye-method.md 4); 53 min 50 s at bd794ac (2026-12-21, the machine otherwise
idle; CI's own machine: 1839 s); 58 min 10 s at b448054 (2026-12-21 18:20-19:18, `bench method` on the other six
cores for its first 45 minutes; the unsimplified netlist's DC runs seeded); 46 min 59 s at 612d73f (2026-12-21,
idle) and 40 min 41 s at 2cc1891 (2026-12-21 21:53-22:34, other runs on cores 2-7; the plots drawn one at a time:
CI's own run of 612d73f had failed on two plots laid out at once). 23 min 18 s at 0168912 (2026-12-22 15:06-15:30, 852 passed and 9 listed
misses; the two-stage lane, issue 50; a four-stage build on cores 4-7 for 3 minutes of it); 24 min 06 s at
f0b29b2 (2026-12-22 16:32-16:56, empty HOME, idle; 854 passed and 14 listed misses). `make bench-ci`
prints the wall time and the tool runs (ngspice, Magic, netgen, KLayout, xschem; reused runs apart) per test module,
test and fixture: a benchmark, no test fails on seconds. The profile before and after: `docs/ci-profile.md`.
`make bench-eye` runs one 8 mA eye transient at tt on each level in the reference method and in the spec's, side by
side under GNU time, and prints the wall time and peak memory with their ratios (`docs/eye-method.md`).

## Commands

    dial-peak spec                       # the table: the required figure beside the limit, each row met / open / not measured / not built
    dial-peak open                       # what is not yet met, measured or built (spec/open.yaml), and the
                                         # requirement's items it holds (spec/requirement.yaml)
    dial-peak signoff                    # the main job (make demo): every step to the end, summary, open list
    dial-peak hand [--docs] [--build build/drv1]   # first milestone: Requ, Lequ, damping, chain BW, headroom, budgets;
                                                         # --build: the chain of 2-5 stages with that build's wiring C
                                                         # and drive-to-load R, held against the sizing model's .ac
    dial-peak stages --build build/drv1 [--with-r] [--only chosen,n3] [--candidates f.yaml] [--vctrl 0.3:0.8:0.025] [--docs]
                                                         # the stage count and sizes side by side on the sizing model
                                                         # (benches/sizing/candidates.yaml; docs/stage-count.md): eye
                                                         # and Dj at 8 and 2 mA over Vctrl, Imod at 200 and 140 mVppd,
                                                         # power, the least current-source headroom, each corner
    dial-peak bench load-z [--corners tt,ss85,ff-40] [--pex]   # --pex: extracted leaf cells (load-z, peak-dac, modulation)
    dial-peak bench chain-bw [--corners ...] [--pex [--build build/drv1]]
                                                         # the stages alone (Vctrl from a bench source); --pex: the
                                                         # chain inside the lane, its peaking DAC at every code, the
                                                         # schematic lane beside the built lane's R-C netlist, each
                                                         # against the schematic chain without peaking
    dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 [--imod 2|8|both] [--codes all] [--load osa|vcsel]
    dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --pex [--build build/drv1]
                                                         # the built lane's R-C netlist at each corner's paired R-C
                                                         # corner in the same deck, beside the schematic lane: each
                                                         # trimmed on its own (8 mA walked from the schematic pick,
                                                         # 2 mA from the 8 mA pick), the figures side by side, both eyes
                                                         # plotted (build/reports/eye-pex.md, build/plots/eye_pex.png);
                                                         # without --build it builds the lane first
    dial-peak bench attribution --build build/drv1 --corners tt,ss85 --codes 5,3 [--change-codes ss85=2:4]
                                                         # where the extracted eye goes: the built lane's parasitics
                                                         # taken out group by group (alone, then one after another)
                                                         # and the design changes, eye, Dj and each stage's response
                                                         # beside the schematic (build/reports/attribution.md)
    dial-peak bench simplification --build build/drv1 --corners tt,ss85,ff-40 --codes tt=5:6,ss85=3:4,ff-40=7:8
                                                         # the extraction settings (spec/process.yaml's, or --settings
                                                         # 0.3/vss+vdd,1,...) against the unsimplified R-C netlist: eye,
                                                         # Dj, static Imod, power, time per transient (--dc-only: Imod)
    dial-peak bench orientation --build build/drv1 --corners tt,ss85,ff-40 --codes 5,3,7
                                                         # the triode pfets' orientation forced each way: eye and the
                                                         # chain's bandwidth, schematic and extracted
    dial-peak bench method --build build/drv1 --corners tt,ss85,ff-40 --methods presettle=238/24p+settle=16,spec \
        --codes 'pex:tt=5:6,ss85=3:4,ff-40=7:8;sch:tt=7:8,ss85=4:5,ff-40=10:11'
                                                         # the eye transient's method (settling bits, a settling run
                                                         # handing its state over, largest step, saved vectors, the R-C
                                                         # network's reduction, the library read; spec: the one in
                                                         # force) against the reference method on both levels, 8 and
                                                         # 2 mA: eye, Dj, Imod, power, ngspice's own accounting
                                                         # (build/reports/method.md); --cost: one transient a level,
                                                         # reference and spec side by side under GNU time (make bench-eye)
    dial-peak bench modulation | peak-dac | startup       # static DAC sweeps; VDD ramps 10 ns and 10 us
    dial-peak bench headroom [--corners ss85]            # every current source's VDS - VDSAT - 50 mV, input and trim at each level
    dial-peak bench headroom --pex [--build build/drv1] [--corners tt,ss85,ff-40]
                                                         # the same on the built lane's R-C netlist at each corner's
                                                         # paired R-C corner, every finger, beside the schematic lane,
                                                         # and the supply power (build/reports/headroom-pex.md;
                                                         # docs/extraction.md 10)
    dial-peak bench offset                               # idle output per crossing-point (offset) code, the code trim picks
    dial-peak bench budget --corners ss85 --codes 4 [--docs]   # gain and swing budget at VDD and VDD - 5 % (docs/gain-budget.md)
    dial-peak bench supply-step [--codes ...]            # +/-5 % VDD step during data, at the trimmed code
    dial-peak bench mc [--runs 30]                       # fixed-seed mismatch Monte Carlo: each die offset- and peaking-trimmed,
                                                         # Dj and eye in every run, DCD spread
    dial-peak trim --corner ss --temp 85 [--imod 8]      # offset code, then the peaking-code sweep and the code it picks
    dial-peak cells --check [--draw] [--only a,b]        # leaf cells: Magic + KLayout DRC, netgen LVS, R-C extraction
    dial-peak build --lanes 1 --stages 2 --imod-bits 4 --out build/drv1
                                                         # the lane laid out whole from the leaf cells and signed off:
                                                         # Magic + KLayout DRC, LVS (layout vs generated top, top vs
                                                         # cells/lane/lane.sch), R-C extraction at the R-C corner
                                                         # paired with each sign-off corner, area; report + PNG
                                                         # --stages: 2 (the lane the benches, trim and sign-off use,
                                                         # chosen in docs/stage-count.md) or 4 (the requirement's
                                                         # example, cells/lane4: the same cells, two stages more;
                                                         # built 2026-12-22 it signs off DRC 0 on both decks, both LVS
                                                         # match, 0.0558 mm2; on the sizing model with the lane of
                                                         # 4ef046e's wiring it draws 24.1-24.3 mW, over the 20 mW row,
                                                         # and at ss/85 C misses the 2 mA rows: 65.9 % of 2 x Imod,
                                                         # Dj 0.158 UI; docs/stage-count.md 5)

Every bench applies the input row's stimulus: 5 Gbps PRBS-7, 200 mVppd differential (+/-50 mV on each side about
the common mode), 30 ps edges 20-80 % (`tests/test_stimulus.py` reads it back from the decks). Every figure is
held by `src/dial_peak/gates.py` against `spec/spec.yaml` (its rows and its `gates` section); a failing check
that `spec/open.yaml` lists is printed as `FAIL (open: <id>)`.

Corners are defined once in `spec/process.yaml` (tt, ss85, ff-40, sf, fs, ss, ff), and with them the R-C extraction
corner each is paired with (`rc_styles`: ss with Magic's `ngspice(hrhc)`, ff with `ngspice(lrlc)`, the others with the
nominal `ngspice()`) and the settings the extracted lane is simulated with (`extraction`; their measured effect:
`docs/extraction.md`). Each run ends with a table
(figure, the required figure, limit, measured, margin, verdict) and exits non-zero on a failure. Plots go to
`build/plots/` (PNG); every filled deck is left in `build/bench/<bench>/<corner>/` with its `.spiceinit`, so
`cd` there and `ngspice <bench>.cir` reruns it by hand.

## Layout of the repository

| folder | what |
|---|---|
| `spec/` | `spec.yaml` (the table and the bench figures' gates, one source of truth), `open.yaml` (figures not yet met), `process.yaml` (kit, corners and their R-C corners, devices, extraction settings), `design.yaml` (bench bias) |
| `cells/<cell>/` | xschem schematic and symbol of each leaf cell (kit symbols only); `cells/lane` is the lane top level; for drawn cells the Magic drawing script `<cell>.tcl` and its output `<cell>.mag` (+ the kit generator's device cells) |
| `cells/common/layout.tcl` | drawing helpers: generator devices, our straps, rails, deep-n-well pockets, pins, the placement grid |
| `verification/` | `magic_check.tcl` (full DRC, LVS netlist, R-C extraction, GDS), `magic_draw.tcl`; driven by `src/dial_peak/verify/` for `cells --check` (into `build/cells/<cell>/`) and for `build` |
| `benches/<bench>/<bench>.cir` | ngspice deck templates (`@NAME@` markers); `benches/common/` bench-only bias |
| `src/dial_peak/` | leaf-cell sign-off (`cells.py`), simulation runs, each content run once and stored, on one worker per core (`ngspice.py`), netlisting (`netlist.py`), gates (`gates.py`), open list (`open_list.py`), hand analysis (`hand.py`), bench measurements (`benches/`), trim, by sweep or by walk (`trim.py`), the main job (`flow.py`) |
| `src/dial_peak/verify/` | sign-off in one place, called by `cells --check` and `build`: the runner that starts every tool and judges each run whole (`runner.py`), Magic (`magic.py`), the KLayout deck (`klayout.py`), netgen LVS with the pin-order check (`lvs.py`), the R-C netlist held to the LVS netlist (`extraction.py`), a cell's sign-off (`layout.py`) |
| `src/dial_peak/compile/` | the compiler: the lane's structure (`structure.py`, one source), the leaf cells' geometry read from their `.mag` (`geometry.py`), placement (`place.py`), supply straps, sheets and the grid router (`layout.py`, `access.py`, `route.py`), the Magic script (`magic_tcl.py`) and the SPICE top (`spice_top.py`); `build.py` (in `src/dial_peak/`) runs it and the sign-off (`verify/`) |
| `docs/hand-analysis.md` | the first milestone's report, written by `dial-peak hand --docs` (the main job writes it to `build/reports/`) |
| `docs/gain-budget.md` | the lane's gain and swing budget at each corner, VDD and VDD - 5 %, written by `dial-peak bench budget --docs` |
| `docs/ci-profile.md` | the test suite's wall time and tool runs per module before and after issue 26 (`make bench-ci`), and the CI time on two idle cores |
| `docs/gate-resistance.md` | the signal devices' gate poly contacted at both ends (issue 36): the choice and the half-width fingers left out, which model the figures use, gate resistance, the chain and the extracted eye before and after, the limit's derivation |
| `docs/attribution.md` | where the extracted lane's eye goes: the loss by group of parasitics, each stage before and after extraction, where the capacitance is drawn, and the design changes ranked (`dial-peak bench attribution`) |
| `docs/stage-count.md`, `docs/stage-count-table.md` | the chain's stage count and sizes (issue 50): the sizing model, what holds it, the search, the table of 2-5 stages at three corners with the wiring's C and R, the margin left for the layout, what `--stages 4` gives |
| `docs/extracted-lane.md` | the two-stage chain laid out and measured after extraction (issue 51): the stage nets against the analysis's limits, the eye at both Imods beside the schematic and the model, the chain bandwidth, the operating point and where its headroom goes, where the eye goes at ss/85 C |
| `docs/lane.md`, `docs/layout.md` | the lane's design record with its measured figures; the leaf cells' drawing conventions and extracted figures |
| `tests/` | pytest; `tests/cases/` project-written inputs (netgen LVS reports of each kind, the verdict-forcing plugin, open-list probes, the measured sweeps the trim's walk is held to, the planted faults: deliberate test bugs as patches applied to copies by `tests/planted.py`), `tests/fixtures/` files from elsewhere; `tests/ci_profile.py` the profile behind `make bench-ci` |
