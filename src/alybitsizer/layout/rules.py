# ---------------------------------------------------------------------------
# rules.py  SKY130 design rules used by the generators
# ---------------------------------------------------------------------------
# Values in um. Device rules missing from the kit's sky130A_mr.drc (poly.4,
# poly.7, poly.8, licon.11, licon.14 and the like) come from sky130A.lydrc
# and Magic's sky130A tech file.

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    about: str


_RULES = [
    # Wells and diffusion
    Rule("nwell.1",     0.84,   "nwell width"),
    Rule("difftap.1",   0.15,   "diff and tap width"),
    Rule("difftap.3",   0.27,   "diff and tap spacing"),
    Rule("difftap.8",   0.18,   "nwell enclosure of p+ diff"),
    Rule("difftap.9",   0.34,   "n+ diff spacing to nwell"),
    Rule("difftap.10",  0.18,   "nwell enclosure of n+ tap"),
    Rule("nsd.enc",     0.125,  "nsdm and psdm enclosure of diff and tap"),
    Rule("nsd.1",       0.38,   "nsdm and psdm width and spacing"),

    # Poly
    Rule("poly.1a",     0.15,   "poly width"),
    Rule("poly.2",      0.21,   "poly spacing"),
    Rule("poly.4",      0.075,  "poly on field spacing to diff"),
    Rule("poly.5",      0.055,  "poly spacing to tap (Magic)"),
    Rule("poly.6",      0.30,   "gate spacing to tap, in projection"),
    Rule("poly.7",      0.25,   "source and drain length beyond gate"),
    Rule("poly.8",      0.13,   "poly endcap beyond diff"),

    # Local contact
    Rule("licon.1",     0.17,   "licon size"),
    Rule("licon.2",     0.17,   "licon spacing"),
    Rule("licon.5a",    0.04,   "diff enclosure of licon"),
    Rule("licon.5c",    0.06,   "diff enclosure of licon, one of two adjacent directions"),
    Rule("licon.7",     0.12,   "tap enclosure of licon, one direction"),
    Rule("licon.8",     0.05,   "poly enclosure of licon"),
    Rule("licon.8a",    0.08,   "poly enclosure of licon, one direction"),
    Rule("licon.9",     0.235,  "poly licon spacing to p+ diff (Magic, with psdm.5a)"),
    Rule("licon.11",    0.055,  "diff licon spacing to gate"),
    Rule("licon.13",    0.09,   "diff licon spacing to npc"),
    Rule("licon.14",    0.19,   "poly licon spacing to diff and tap"),
    Rule("licon.15",    0.10,   "npc enclosure of poly licon"),
    Rule("npc.2",       0.27,   "npc spacing"),
    Rule("npc.4",       0.09,   "npc spacing to gate"),

    # Threshold implant
    Rule("lvtn.1a",     0.38,   "lvtn width and spacing"),
    Rule("lvtn.3a",     0.18,   "lvtn spacing to gate"),
    Rule("lvtn.3b",     0.235,  "lvtn spacing to pfet source and drain"),
    Rule("lvtn.3c",     0.415,  "lvtn spacing to a standard FET in the S/D direction (Magic)"),
    Rule("lvtn.4b",     0.18,   "lvtn enclosure of gate"),

    # Local interconnect
    Rule("li.1",        0.17,   "li width"),
    Rule("li.3",        0.17,   "li spacing"),
    Rule("li.5",        0.08,   "li enclosure of licon, one direction"),
    Rule("li.6",        0.0561, "li area"),

    # Metal 1
    Rule("ct.1",        0.17,   "mcon size"),
    Rule("ct.2",        0.19,   "mcon spacing"),
    Rule("m1.1",        0.14,   "met1 width"),
    Rule("m1.2",        0.14,   "met1 spacing"),
    Rule("m1.4",        0.03,   "met1 enclosure of mcon"),
    Rule("m1.5",        0.06,   "met1 enclosure of mcon, one direction"),
    Rule("m1.6",        0.083,  "met1 area"),

    # Via 1 and metal 2
    Rule("via.1a",      0.15,   "via size"),
    Rule("via.2",       0.17,   "via spacing"),
    Rule("via.4a",      0.055,  "met1 enclosure of via"),
    Rule("via.5a",      0.085,  "met1 enclosure of via, one direction"),
    Rule("m2.1",        0.14,   "met2 width"),
    Rule("m2.2",        0.14,   "met2 spacing"),
    Rule("m2.4",        0.055,  "met2 enclosure of via"),
    Rule("m2.5",        0.085,  "met2 enclosure of via, one direction"),
    Rule("m2.6",        0.0676, "met2 area"),

    # Via 2 and metal 3
    Rule("via2.1a",     0.20,   "via2 size"),
    Rule("via2.2",      0.20,   "via2 spacing"),
    Rule("via2.4",      0.04,   "met2 enclosure of via2"),
    Rule("via2.5",      0.085,  "met2 enclosure of via2, one direction"),
    Rule("m3.1",        0.30,   "met3 width"),
    Rule("m3.2",        0.30,   "met3 spacing"),
    Rule("m3.4",        0.065,  "met3 enclosure of via2"),
]

RULES = {rule.name: rule for rule in _RULES}


def rule(name):
    """Value of a rule in um."""
    return RULES[name].value
