* Stated bond-wire, pad and load models (bench elements only; none of them is on chip).
* Per output: pad + ESD capacitance 0.35 pF at the die, bond wire 1 nH with 0.15 ohm, 0.1 pF at the far end.
.subckt bond die far
Cpad die 0 0.35p
Lb die m 1n
Rb m far 0.15
Cfar far 0 0.1p
.ends

* 50 ohm optical sub-assembly, one resistor per side returned to VDD. Vsp/Vsn sense the load currents.
.subckt osa_load outp outn vdd
Xbp outp fp bond
Xbn outn fn bond
Rlp gp fp 50
Rln gn fn 50
Vsp vdd gp 0
Vsn vdd gn 0
.ends
