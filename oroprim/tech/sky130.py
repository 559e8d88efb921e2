"""Layer map and design rules of sky130A, as the library draws it.

Rule values are in micrometres and carry the names used by the kit's KLayout
and Magic decks. Values that combine several rules say so in their key.
"""

GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "pnpid": (82, 44),
}

# label and pin purposes of the routing layers
LABELS = {
    "nwell": (64, 5),
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "nwell": (64, 16),
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

RULES = {
    # wells
    "nwell.1": 0.84,            # width
    "nwell.2a": 1.27,           # spacing
    "difftap.8": 0.18,          # nwell enclosure of p-diffusion
    "difftap.9": 0.34,          # nwell spacing to n-diffusion
    "difftap.10": 0.18,         # nwell enclosure of n-tap
    "difftap.11": 0.13,         # nwell spacing to p-tap

    # diffusion and tap
    "difftap.1": 0.15,          # width
    "difftap.3": 0.27,          # spacing
    "nsd.10b": 0.07011,         # tap area, um2

    # implants
    "nsdm.1": 0.38,             # spacing
    "nsdm.2": 0.38,             # width
    "nsd.5a": 0.125,            # enclosure of diffusion and tap
    "lvtn.1a": 0.38,            # width
    "lvtn.2": 0.38,             # spacing
    "lvtn.4b": 0.18,            # enclosure of a gate
    "lvtn.3a": 0.36,            # spacing to a gate outside it, as Magic's full rules check it

    # poly
    "poly.1a": 0.15,            # width
    "poly.2": 0.21,             # spacing
    "poly.4": 0.075,            # spacing of field poly to diffusion
    "poly.5": 0.055,            # spacing of field poly to tap
    "poly.7": 0.25,             # diffusion extension beyond a gate
    "poly.8": 0.13,             # poly extension beyond diffusion
    "npc.1": 0.27,              # width
    "npc.2": 0.27,              # spacing

    # licon
    "licon.1": 0.17,            # size
    "licon.2": 0.17,            # spacing
    "licon.5a": 0.04,           # diffusion enclosure
    "licon.5c": 0.06,           # diffusion enclosure on two opposite sides
    "licon.7": 0.12,            # tap enclosure on two opposite sides
    "licon.8": 0.05,            # poly enclosure
    "licon.8a": 0.08,           # poly enclosure on two opposite sides
    "licon.9": 0.235,           # poly licon to p-diffusion, with psdm.5a
    "licon.11": 0.055,          # diffusion licon to gate
    "licon.13": 0.09,           # diffusion licon to npc
    "licon.14": 0.19,           # poly licon to diffusion
    "licon.15": 0.1,            # npc enclosure of poly licon

    # li
    "li.1": 0.17,               # width
    "li.3": 0.17,               # spacing
    "li.5": 0.08,               # enclosure of licon on two opposite sides
    "li.6": 0.0561,             # area, um2

    # mcon and met1
    "ct.1": 0.17,               # size
    "ct.2": 0.19,               # spacing
    "m1.1": 0.14,               # width
    "m1.2": 0.14,               # spacing
    "m1.4": 0.03,               # enclosure of mcon
    "m1.5": 0.06,               # enclosure of mcon on two opposite sides
    "m1.6": 0.083,              # area, um2

    # via and met2
    "via.1a": 0.15,             # size
    "via.2": 0.17,              # spacing
    "via.4a": 0.055,            # met1 enclosure
    "via.5a": 0.085,            # met1 enclosure on two opposite sides
    "m2.1": 0.14,               # width
    "m2.2": 0.14,               # spacing
    "m2.4": 0.055,              # enclosure of via
    "m2.5": 0.085,              # enclosure of via on two opposite sides
    "m2.6": 0.0676,             # area, um2

    # via2 and met3
    "via2.1a": 0.2,             # size
    "via2.2": 0.2,              # spacing
    "via2.4": 0.04,             # met2 enclosure
    "via2.5": 0.085,            # met2 enclosure on two opposite sides
    "m3.1": 0.3,                # width
    "m3.2": 0.3,                # spacing
    "m3.4": 0.065,              # enclosure of via2
    "m3.6": 0.24,               # area, um2

    # via3 and met4
    "via3.1": 0.2,              # size
    "via3.2": 0.2,              # spacing
    "via3.4": 0.06,             # met3 enclosure
    "via3.5": 0.09,             # met3 enclosure on two opposite sides
    "m4.1": 0.3,                # width
    "m4.2": 0.3,                # spacing
    "m4.3": 0.065,              # enclosure of via3

    # MiM capacitor
    "capm.1": 1.0,              # width
    "capm.2a": 0.84,            # spacing
    "capm.2b": 1.2,             # spacing of bottom plates
    "capm.3": 0.14,             # met3 enclosure of capm
    "capm.4": 0.14,             # capm enclosure of via3
    "capm.8": 0.14,             # via2 to capm, with Magic's via2 contact of 0.04 around the cut
    "capm.11": 1.34,            # unrelated met3 to capm, as Magic's full rules check it

    # guard rings, the project's own rules
    "ring.distance": 2.0,       # largest space from a guarded device to its ring's inner edge
    "ring.gap": 0.0,            # largest opening a guard ring may have

    # latch-up
    "LU.2": 15.0,               # n-diffusion to the nearest p-tap
    "LU.3": 15.0,               # p-diffusion to the nearest n-tap

    # precision poly resistor
    # rpm.1b to rpm.1f are the only widths, and rpm.1g to rpm.1k count the licons in each head
    "rpm.1b": 0.35,
    "rpm.1c": 0.69,
    "rpm.1d": 1.41,
    "rpm.1e": 2.85,
    "rpm.1f": 5.73,
    "rpm.1g": 1,
    "rpm.1h": 1,
    "rpm.1i": 2,
    "rpm.1j": 4,
    "rpm.1k": 8,
    "rpm.3": 0.2,               # urpm enclosure of the resistor
    "rpm.4": 0.11,              # psdm enclosure of the resistor
    "rpm.5": 0.095,             # npc enclosure of the resistor
    "urpm.1a": 1.27,            # width
    "urpm.2": 0.84,             # spacing
    "poly.9": 0.48,             # resistor to other poly, diffusion or tap
    "licon.1b": 0.19,           # slot width in a resistor head
    "licon.1c": 2.0,            # slot length in a resistor head
    "licon.2c": 0.51,           # spacing of slots side by side
    "psdm.1": 0.38,             # spacing

    # deep n-well
    "nwell.5a": 0.4,            # nwell beyond the dnwell edge, as Magic's full rules name it
    "nwell.6": 1.03,            # dnwell enclosure of a hole in the nwell
    "dnwell.1": 3.0,            # width, as the KLayout deck names it

    # wide metal
    "m1.3ab": 0.28,             # spacing of met1 wider than 3 um
    "m2.3ab": 0.28,             # spacing of met2 wider than 3 um
    "m3.3cd": 0.4,              # spacing of met3 wider than 3 um
    "m4.5ab": 0.4,              # spacing of met4 wider than 3 um
}

# smallest drawn channel of each device the library draws, from the kit's model bins
DEVICES = {
    "nfet_01v8": {"min_w": 0.42, "min_l": 0.15, "kind": "n", "implants": ()},
    "pfet_01v8": {"min_w": 0.42, "min_l": 0.15, "kind": "p", "implants": ()},
    "nfet_01v8_lvt": {"min_w": 0.42, "min_l": 0.15, "kind": "n", "implants": ("lvtn",)},
    "pfet_01v8_lvt": {"min_w": 0.42, "min_l": 0.35, "kind": "p", "implants": ("lvtn",)},
}


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]
