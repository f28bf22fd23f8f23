# The eye transient's method: where its time goes, each lever held alone and together, the method taken

Issue 44. Every eye-type run (the eye bench and `eye --pex`, the trim, the Monte Carlo, the supply step, the
benches that compare levels) is one ngspice transient of the lane with the PRBS-7 input. Its method is data in
`spec/`: the settling bits (`spec/design.yaml` `settle_bits`), the largest internal step (`tran_max_step`), which
vectors the deck keeps (`eye_save`), and, for the extracted lane, the R-C network's reduction by time constant
(`spec/process.yaml` `extraction.reduce_tau_s`, `reduce_max_degree`). The method before this issue is kept in
`spec/design.yaml` as `eye_method_reference` (254 settling bits, 3 ps, every node's waveform kept, no reduction),
and `dial-peak bench method` holds any method against it (`src/dial_peak/benches/method.py`):

- at tt, ss/85 C and ff/-40 C, on both levels (the schematic lane; the built lane's R-C netlist at the paired R-C
  corner, simplified as `spec/process.yaml` says), at 8 mA and 2 mA (modulation codes 15 and 0), at each level's
  pick and one neighbour (extracted: tt 5:6, ss85 3:4, ff-40 7:8, the picks of `tests/plans.py` PEX_PICKS;
  schematic: tt 7:8, ss85 4:5, ff-40 10:11, the 8 mA trim's picks of `tests/plans.py` STARTS), each level's own
  crossing-point (offset) code from the reference netlist's trim (+0 at every corner and level);
- in each row's unit: eye height in % of the netlist's own 2 x Imod, Dj in UI, the static Imod at the run's
  modulation code (modulation deck, DC) and the mean supply power;
- bounds `spec/design.yaml` `method_hold`: a method that changes one setting of the reference ("alone") within
  0.25 % of 2 x Imod, 0.003 UI, 0.25 % of Imod and of power; one that changes several ("together") within 0.5 %,
  0.005 UI, 0.5 %, 0.5 %; and at no point may the eye-height or Dj row's verdict turn. A point without a reference,
  a figure not measured, or no point at all is a miss.

Every eye deck ends with `rusage all`: ngspice's own accounting of the run (device evaluation "load", factorisation,
solve, truncation-error control, time points, iterations, equations, deck loading, peak size) is read back with every
run (`ngspice.Result.rusage`; a missing line is an error) and tabulated by the bench.

@@RESULTS@@
