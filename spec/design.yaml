# Operating conditions around the gain stage for the benches and the hand analysis.
# Device sizes live in cells/gain_stage/gain_stage.sch (one source of truth); these are the bench's bias.
stages: 4                  # gain stages in a lane (brief: --stages 4)
tail_ref_current: 0.5e-3   # A, bench reference into the low-VDS tail replica (tails then run about 0.9 mA, see hand analysis)
bleed_ref_current: 0.5e-3  # A, bench reference out of the 2x bleeder replica (0.25 mA per side)
input_cm: 0.78             # V, common mode into the first stage (about the stage's own output CM)
vctrl_range: [0.0, 0.2, 0.3, 0.4, 0.5]   # V, the span the peaking DAC will cover (pfet well in triode; see hand analysis)
vctrl_sweep: [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]   # V, wider sweep the hand analysis visits to show where the span ends
load_z_band: [1.0e7, 5.0e9]   # Hz, band of the Eq. 3 comparison (twice the 2.5 GHz Nyquist frequency)
max_inband_peaking_db: 1.0    # dB, a peaked response counts as usable only up to this in-band peak
modulation_max: 8.0e-3     # A, for the power and area budgets of the hand analysis
load_z_current: 0.33e-3  # A, DC current the load carries in the chain (tail/2 minus bleed/2, from dial-peak hand)
