# The lane at transistor level (issue 3)

Top level: `cells/lane/lane.sch`. Every block is a leaf cell in `cells/<cell>/` (schematic and symbol, kit
devices only). The benches drive the lane's pins with ideal sources and a stated package and load; nothing ideal
sits inside a cell.

## Signal path

| cell | devices (W/L in um, fingers) | what it does |
|---|---|---|
| `gain_stage` x 4 | `in_pair` lvt 112/0.15 nf 16 (x2, body on tail); `ai_load` lvt 28/0.15 nf 4 (x2, body on source); `triode_res` pfet 20/0.15 nf 4 (x2, gate = Vctrl); `keepalive` lvt 10/0.5 nf 1 (x2, gate vtb); `tail_src` lvt 448/0.5 nf 32 | active-inductor CML stage, about 0.73 mA |
| `pre_driver` | lvt 84/0.15 nf 12 (x2, body on tail); res_high_po_5p73 L 4.7 um (x2, about 400 ohm); tail lvt 960/0.5 nf 48 | lifts the output pair's gate to about 1.2-1.5 V, so the modulation DAC keeps 0.45-0.5 V of VDS |
| `out_stage` | lvt 96/0.15 nf 16 (x2, body on the common source) | open-drain pair; inp high pulls current through outn |
| `mod_dac` | unit: lvt 40/0.5 nf 4 under an lvt 40/0.15 nf 4 switch; 5 base units (switch gate on VDD) + 1, 2, 4, 8 units on m0..m3 | Imod = (5 + code) x 0.4 mA |

The milestone's pfet bleeders are gone: they raised the small-signal gain, but once a pair switches fully the
off side's bleeder current has nowhere to go and that node runs up towards VDD (measured: the eye closed). The
keep-alive sinks (about 2 % of the tail per side) keep the off-side follower conducting instead. Stage gain is
now gm(pair)/gm(load), about 1.1-1.3; the limiting chain and the pre-driver provide the swing.

## Bias and DACs

- `bias_mirror`: one external resistor Rext = 8.6 kohm (1 %) from VDD to pin `rref` sets Iref of about 0.1 mA in
  the master diode MD (lvt 10/0.5 nf 2, a quarter of a DAC unit). vmb = rref drives both DACs. MC (same as MD)
  copies Iref into the pfet mirror PD/PM (32/0.5 nf 4), which feeds the low-VDS tail replica MX (lvt 512/0.15
  nf 32) on MR (lvt 64/0.5 nf 8): MR sees a VDS of about 0.08 V, close to the tails' own, so the tails hold about
  0.69-0.74 mA over the three corners. There is no loop, so there is no stuck state (bench startup).
- `peak_dac`: Vctrl = VDD - R (Ibase + code x Iu), R = res_xhigh_po_0p35 L 2 um (about 13 kohm), base lvt 23/4,
  units lvt 1/4 x 1, 2, 4, 8 behind nfet 1/0.15 switches, pfet 8/4 decap on Vctrl. Vctrl is referred to VDD, as
  the triode pfet's resistance is set by VDD - Vctrl. Code 0 gives the most peaking; each code lowers Vctrl by
  21-27 mV (0.78-0.42 V at tt).

## Output styles and the safe operating area

- OSA (1 lane): both drains through the bond model to 50 ohm per side returned to VDD (1.5 V). The drains swing
  between about 1.06 V and 1.50 V (bench eye, measured): inside the 1.8 V rating of the 01v8 devices.
- VCSEL (open drain, lanes > 1): outn drives the VCSEL cathode through the bond model; the anode sits on its own
  3.3 V supply, the laser has 50 ohm series resistance, Vf about 1.8 V at 2 mA, and a 2 mA bench bias sink holds
  it above threshold; outp returns to VDD. The cathode then sits between about 0.9 V and 1.4 V; the eye bench
  checks the drain maximum against 1.8 V on every run.

## Benches

| bench | deck | measurement |
|---|---|---|
| eye, trim | `benches/eye/eye.cir` | `benches/eye.py`, `trim.py`, `analysis/eye.py` |
| modulation | `benches/modulation/modulation.cir` | `benches/modulation.py` |
| peak-dac | `benches/peak_dac/peak_dac.cir` | `benches/peak_dac.py` |
| startup | `benches/startup/startup.cir` | `benches/startup.py` |
| supply-step | `benches/eye/eye.cir` (stepped VDD) | `benches/supply_step.py` |
| mc | `benches/eye/eye.cir` (section tt_mm, `setseed` + `mc_source`) | `benches/mc.py` |
| package and loads | `benches/common/package.inc` | bond wire 1 nH + 0.15 ohm, 0.35 pF pad/ESD, 0.1 pF far end |
