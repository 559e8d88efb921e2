import argparse
import pathlib
import sys

import klayout.db as db

from .blocks.stage2 import caps, clocks, cmfb, comparator, ladder, ota, stage2
from .draw import write_gds
from .primitives import cap_array, mirror, pair, pnp_array, res_array, ring, ring_dnw, tgate
from .primitives.netlist import merge_parallel, spice
from .tech import sky130 as tech

CELLS = {
    "pair_nfet": (pair, pair.PairParams()),
    "pair_pfet": (pair, pair.PairParams(device="pfet_01v8", w=16.0, l=1.0, fingers=8)),
    "ring_ptap": (ring, ring.RingParams()),
    "mirror_nfet": (mirror, mirror.MirrorParams()),
    "tgate": (tgate, tgate.TgateParams()),
    "cap_array": (cap_array, cap_array.CapArrayParams()),
    "res_array": (res_array, res_array.ResArrayParams()),
    "pnp_array": (pnp_array, pnp_array.PnpArrayParams()),
    "ring_dnw": (ring_dnw, ring_dnw.DnwRingParams()),
    # the reference switch with standard devices, for the comparison in the tgate notes
    "tgate_std": (tgate, tgate.TgateParams(flavour="std")),
    # the reference switch with its half-size cancelling switches
    "tgate_cancel": (tgate, tgate.TgateParams(cancel=True)),
    # the smallest fingers the kit allows, so the generator's edge is checked too
    "pair_nfet_min": (pair, pair.PairParams(w=3.36, l=0.15, fingers=8, pattern="ABAB", dummies=2)),
    "mirror_nfet_min": (mirror, mirror.MirrorParams(w=0.84, l=0.15)),
    "tgate_min": (tgate, tgate.TgateParams(flavour="std", wn=0.42, wp=0.42, ln=0.15, lp=0.15, fingers_n=1, fingers_p=1)),
    "tgate_lvt_min": (tgate, tgate.TgateParams(wn=0.84, wp=0.84, ln=0.15, lp=0.35, fingers_n=2, fingers_p=2, cancel=True)),
    "ring_ptap_min": (ring, ring.RingParams(width=0.29, w=0.42, l=0.15)),
    "ring_dnw_min": (ring_dnw, ring_dnw.DnwRingParams(width=0.29, w=0.42, l=0.15)),
    "res_array_min": (res_array, res_array.ResArrayParams(w=0.35, l=0.51, segments=2, taps=(1,), clearance=0.415)),
    # the least unit whose capm holds a met4 track of each top net
    "cap_array_min": (cap_array, cap_array.CapArrayParams(unit=1.88, groups=(cap_array.Group("a", 1, "ta"),
                                                                             cap_array.Group("b", 2, "ta")))),
    # three odd groups, which need a larger square than their 25 units fill
    "cap_array_odd": (cap_array, cap_array.CapArrayParams(unit=6.0, groups=(cap_array.Group("g0", 9, "ta"), cap_array.Group("g1", 9, "tb"),
                                                                            cap_array.Group("g2", 7, "ta")))),
    # a narrow long device, whose column pads once fell under the met1 area rule
    "ring_dnw_narrow": (ring_dnw, ring_dnw.DnwRingParams(width=0.41, clearance=1.11, w=0.43, l=1.87)),
    # cells of the stage
    "ota": (ota, ota.OtaParams()),
    "cmfb": (cmfb, cmfb.CmfbParams()),
    "comparator": (comparator, comparator.ComparatorParams()),
    "caps": (caps, caps.CapsParams()),
    "ladder": (ladder, ladder.LadderParams()),
    "clocks": (clocks, clocks.ClocksParams()),
}

# cells with a schematic and no layout yet. Their parallel fingers are joined and their shorted
# dummies left out, as LVS does, so that ngspice loads the whole stage in seconds: it expands
# the kit's models once for every device, at a cost that grows faster than the device count.
SCHEMATICS = {
    "stage2": (stage2, stage2.Stage2Params()),
}


def build_schematic(name, folder):
    generator, params = SCHEMATICS[name]
    netlist = pathlib.Path(folder, "netlist", f"{name}.spice")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(merge_parallel(spice(generator.netlist(params, name)), drop_shorted=True))


def build(name, folder):
    """Writes one reference cell's GDS and SPICE netlist. Nothing is written if either generator fails."""
    generator, params = CELLS[name]
    module = generator.netlist(params, name)
    text = spice(module)
    library = db.Layout()
    library.dbu = tech.DBU
    canvas = generator.layout(params, name, library)
    gds = pathlib.Path(folder, "gds", f"{name}.gds")
    netlist = pathlib.Path(folder, "netlist", f"{name}.spice")
    gds.parent.mkdir(parents=True, exist_ok=True)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    write_gds(library, gds)
    netlist.write_text(text)
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.build")
    parser.add_argument("folder", nargs="?", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for name in args.cells or list(CELLS) + list(SCHEMATICS):
        if name in SCHEMATICS:
            build_schematic(name, args.folder)
        elif name in CELLS:
            build(name, args.folder)
        else:
            sys.exit(f"no reference cell {name!r}; the cells are {', '.join(list(CELLS) + list(SCHEMATICS))}")
        print(f"built {name}")


if __name__ == "__main__":
    main()
