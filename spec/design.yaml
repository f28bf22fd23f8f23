# Operating conditions around the gain stage for the benches and the hand analysis.
# Device sizes live in cells/gain_stage/gain_stage.sch (one source of truth); these are the bench's bias.
stages: 2                  # gain stages in the lane the benches, the trim and the sign-off use (cells/lane; chosen in docs/stage-count.md)
rext: 5.49e+3             # ohm, the one external bias resistor, VDD to pin rref (1 %): Iref = Vsg(MS1)/Rext, about 0.095 mA (supply-independent), tails about 0.75 mA, DAC unit 0.4 mA
input_cm: 0.80             # V, common mode into the first stage (about the stage's own output CM)
vctrl_range: [0.3, 0.4, 0.5, 0.6, 0.7]   # V, the span the peaking DAC covers (0.27-0.74 V over the three corners, bench peak-dac, 2026-12-22)
load_z_vctrl: [0.0, 0.2, 0.3, 0.4, 0.5]   # V, the load_z row's stated conditions
vctrl_sweep: [0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]   # V, wider sweep the hand analysis visits to show where the span ends
load_z_band: [1.0e7, 5.0e9]   # Hz, band of the Eq. 3 comparison (twice the 2.5 GHz Nyquist frequency)
max_inband_peaking_db: 1.0    # dB, a peaked response counts as usable only up to this in-band peak
# The triode pfets' source/drain orientation a small-signal bench forces (netlist.ac_oriented; 'gate high' or 'gate
# low'): at Vds = 0 the operating point leaves it to a numerical residue, and the chain's bandwidth moves by up to
# 9 % between the two (bench orientation, docs/extraction.md 'The triode pfets' orientation'); the eye does not
# move. The benches take the way of the lower bandwidth at every sign-off corner on both levels.
ac_triode_orientation: gate low
modulation_max: 8.0e-3     # A, for the power and area budgets of the hand analysis
peak_dac_current_max: 0.1e-3   # A, the peaking DAC's largest current (code 15: (VDD - lowest Vctrl) / R, R about 13 kohm), hand power budget
load_z_current: 0.73e-3  # A, DC current the load carries in the chain (tail/2 plus the keep-alive sink at tt, from dial-peak hand: 1.446 / 2 + 0.009 mA, 2026-12-22)
# Lane benches (benches/eye, modulation, peak_dac, startup, supply_step, mc)
# The eye transient's method (every eye-type run: eye, trim, Monte Carlo, supply step, eye --pex, the benches that
# compare levels): a settling run of presettle_bits with the largest step presettle_max_step, whose final state starts
# the eye run (ngspice.handover); the eye run simulates settle_bits + one full PRBS-7 period (127) and measures the
# period. Chosen by bench method (docs/eye-method.md): each setting held alone, and all together, against
# eye_method_reference at three corners on both levels, within method_hold.
presettle_bits: 238        # bits of the settling run (0: none): the lane's slow nodes settle there; with settle_bits whole
                           # PRBS-7 periods (254, the reference's settling), so the eye is measured from a period's first bit
presettle_max_step: 2.4e-11   # s, its largest internal step (ngspice TMAX)
settle_bits: 16            # bits the eye run discards before the eye is folded (after the settling run's 238)
tran_step: 1.0e-12         # s, transient step of the eye benches (ngspice TSTEP: its first step and its output hint)
tran_max_step: 3.0e-12     # s, the largest internal step of those transients (ngspice TMAX): 6 ps missed its hold alone on the extracted lane at 2 mA (docs/eye-method.md 2.3)
eye_save: read             # 'read': the deck keeps only the vectors the bench reads (.save); 'all': every node's waveform
# The method before issue 44 (2026-12-21, main at 1bb2a92): the reference a method is held to (bench method).
eye_method_reference: {settle_bits: 254, tran_max_step: 3.0e-12, eye_save: all, presettle_bits: 0, presettle_max_step: 3.0e-12,
                       reduce_tau_s: 0.0, model_lib_read: whole}
# How far a method may move a figure from the reference's (bench method): one setting changed alone, and all the taken
# settings together; eye height in points of % of 2 x Imod, Dj in UI, static Imod and power in % of the reference's.
# A setting is taken only where every figure holds and no row's verdict changes.
method_hold:
  alone: {eye_pct: 0.25, dj_ui: 0.003, imod_pct: 0.25, power_pct: 0.25}
  together: {eye_pct: 0.5, dj_ui: 0.005, imod_pct: 0.5, power_pct: 0.5}
mod_codes: {imod_2ma: 0, imod_8ma: 15}   # modulation codes of the two set Imods the rows are held at
