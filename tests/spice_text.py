"""Reading generated SPICE text in the tests, independently of the compiler's own parser."""


def subckt_heads(text: str) -> dict[str, list[str]]:
    """Each `.subckt` line of a netlist: cell name -> its pin list."""
    return {f[1]: f[2:] for f in (ln.split() for ln in text.splitlines()) if f and f[0] == ".subckt"}


def forced_triodes(text: str) -> list[tuple[str, str, float]]:
    """The orientation forcing a netlist copy carries (netlist.oriented_text): for each Vorient<k> / Rorient<k> pair
    (output-side node, gate-side node, the current it drives into the gate side while the triode conducts: V / R)."""
    lines = {f[0].lower(): f for f in (ln.split() for ln in text.splitlines())
             if f and f[0][1:].lower().startswith("orient")}
    out = []
    for name, v in sorted(lines.items()):
        if name.startswith("v"):
            r = lines["r" + name[1:]]
            assert v[1] == r[1], (v, r)                 # the source's + node is the resistor's first node
            out.append((v[2], r[2], float(v[3]) / float(r[3])))
    return out
