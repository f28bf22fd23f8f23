"""Reading generated SPICE text in the tests, independently of the compiler's own parser."""


def subckt_heads(text: str) -> dict[str, list[str]]:
    """Each `.subckt` line of a netlist: cell name -> its pin list."""
    return {f[1]: f[2:] for f in (ln.split() for ln in text.splitlines()) if f and f[0] == ".subckt"}
