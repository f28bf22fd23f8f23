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

* VCSEL for the open-drain style: outn drives the cathode through the bond model; anode on its own 3.3 V
* supply (Vsl senses the laser current). Diode IS=1e-18 N=2 (Vf about 1.8 V at 2 mA) with CJO 0.2 pF and a
* 50 ohm series resistance. Ibias (2 mA, bench) holds the laser above threshold at the pad; outp returns to
* VDD through its own bond wire. The cathode then sits between about 0.9 V (10 mA) and 1.4 V (2 mA): inside
* the 1.8 V rating of the output devices.
.model vcsel_d d is=1e-18 n=2 cjo=0.2p rs=0
.subckt vcsel_load outp outn vdd
Xbn outn fn bond
Xbp outp fp bond
Vrp vdd fp 0
Dl an fn vcsel_d
Rs va an 50
Vsl vanode va 0
Va vanode 0 3.3
Ibias fn 0 2m
.ends
