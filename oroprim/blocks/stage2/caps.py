import dataclasses
import math

import hdl21 as h
import klayout.db as db

from ...draw import Box, Canvas, route, via_point
from ...primitives import cap_array
from ...primitives.cap_array import CapArrayParams, Group
from ...tech import sky130 as tech

PORTS = ["vg", "out", "ta", "a", "at0", "at1", "at2", "tb", "b", "bt0", "bt1", "bt2",
         "d0", "d1", "d2", "d3", "s", "ca", "cb", "sub"]

# the array primitive's track room over a column
MOST_BOTTOMS = 5
MOST_TRIMS = MOST_BOTTOMS - 2

# each array's bottom net that the cell renames
JOINED = {"sa": {"ci": "out"}, "sb": {"ci": "out"}, "dac": {}, "sum": {}}


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


@dataclasses.dataclass(frozen=True)
class CapsParams:
    unit: float = 4.0               # MiM side, um
    sampler: int = 28               # main units of each sampler
    trims: tuple = (1, 2, 4)        # trim units of each sampler, lowest bit first
    dac_elements: int = 4
    dac_units: int = 8              # units of each DAC element
    ci: int = 24                    # integrating capacitor, half in each sampler array
    ca: int = 6                     # summing capacitors
    cb: int = 8

    def __post_init__(self):
        for name in ("sampler", "dac_units", "ca", "cb"):
            value = getattr(self, name)
            if not whole(value) or value < 1:
                raise ValueError(f"{name} of {value!r}: a capacitor needs a whole number of MiM units, at least one")
        if not whole(self.ci) or self.ci < 2 or self.ci % 2:
            raise ValueError(f"ci of {self.ci!r}: the integrating capacitor is split in two equal halves, "
                             "so it needs an even number of units, at least two")
        if not isinstance(self.trims, tuple) or not all(whole(units) and units >= 1 for units in self.trims):
            raise ValueError(f"trims of {self.trims!r}: a tuple of unit counts, each at least one")
        if len(self.trims) > MOST_TRIMS:
            raise ValueError(f"{len(self.trims)} trims: a sampler array holds at most {MOST_BOTTOMS} bottom nets, "
                             f"so at most {MOST_TRIMS} trims beside its main units and ci")
        if not whole(self.dac_elements) or not 1 <= self.dac_elements <= MOST_BOTTOMS:
            raise ValueError(f"dac_elements of {self.dac_elements!r}: the DAC array holds 1 to {MOST_BOTTOMS} elements")

        # the arrays check the unit and their tracks themselves
        for array in self.arrays().values():
            cap_array.check_centroids(array.placement(), *array.grid)

    def arrays(self):
        """The four cap_array instances of one side, by instance name."""
        def sampler(main, top):
            trims = tuple(Group(f"{main}t{k}", units, top) for k, units in enumerate(self.trims))
            return CapArrayParams(unit=self.unit, groups=(Group(main, self.sampler, top), *trims,
                                                          Group("ci", self.ci // 2, "vg")))

        dac = tuple(Group(f"d{k}", self.dac_units, "ta") for k in range(self.dac_elements))
        summing = (Group("ca", self.ca, "s"), Group("cb", self.cb, "s"))
        return {
            "sa": sampler("a", "ta"),
            "sb": sampler("b", "tb"),
            "dac": CapArrayParams(unit=self.unit, groups=dac, **least_square(dac)),
            "sum": CapArrayParams(unit=self.unit, groups=summing, **least_square(summing)),
        }

    @property
    def ports(self):
        trims = range(len(self.trims))
        return (["vg", "out", "ta", "a"] + [f"at{k}" for k in trims] + ["tb", "b"] + [f"bt{k}" for k in trims]
                + [f"d{k}" for k in range(self.dac_elements)] + ["s", "ca", "cb", cap_array.DUMMY])


def least_square(groups):
    """The smallest square, odd or even, on which the groups find their mirrored pairs."""
    side = math.ceil(math.sqrt(sum(group.units for group in groups)))
    while True:
        try:
            cap_array.place(groups, side, side)
            return {"rows": side, "columns": side}
        except ValueError:
            side += 1


def netlist(params, name="caps"):
    """One cap_array instance for each array; the two ci halves join as out."""
    module = h.Module(name=name)
    for port in params.ports:
        module.add(h.Port(name=port))
    for key, array in params.arrays().items():
        generated = cap_array.netlist(array, f"{name}_{key}")
        nets = {port: JOINED[key].get(port, port) for port in array.ports}
        module.add(generated(**{port: getattr(module, net) for port, net in nets.items()}), name=key)
    return module


def layout(params, name="caps", library=None):
    """The DAC, sampler A, sampler B and summing arrays in one row, their p-tap rings touching.

    The DAC is placed with its ta bus in line with sampler A's, so one straight met3 piece
    joins them across the rings. The vg buses of the samplers join the same way, and their ci
    buses cross the rings on met2.
    """
    library = library or db.Layout()
    library.dbu = tech.DBU
    canvas = Canvas(library, name)
    drawn = {key: cap_array.layout(array, key, db.Layout()) for key, array in params.arrays().items()}
    pins = {key: {pin.name: pin.box for pin in one.pins} for key, one in drawn.items()}
    extents = {key: one.extent for key, one in drawn.items()}

    # offsets: sampler A's ring at the origin, the others against it
    offsets = {"sa": (0, 0)}
    offsets["dac"] = (extents["sa"].left - extents["dac"].right, pins["sa"]["ta"].bottom - pins["dac"]["ta"].bottom)
    offsets["sb"] = (extents["sa"].right - extents["sb"].left, pins["sa"]["vg"].bottom - pins["sb"]["vg"].bottom)
    dx, dy = offsets["sb"]
    offsets["sum"] = (dx + extents["sb"].right - extents["sum"].left, dy + extents["sb"].bottom - extents["sum"].bottom)
    left = extents["dac"].left + offsets["dac"][0]
    bottom = min(extents[key].bottom + dy for key, (_, dy) in offsets.items())

    placed = {}
    for key in ("dac", "sa", "sb", "sum"):
        dx, dy = offsets[key]
        placed[key] = canvas.insert(drawn[key], dx - left, dy - bottom)
    sa, sb, dac, summing = placed["sa"], placed["sb"], placed["dac"], placed["sum"]
    if (sa["ci"].bottom, sa["ci"].top) != (sb["ci"].bottom, sb["ci"].top):
        raise ValueError("the samplers' ci buses do not line up")

    # joins across the rings
    ta = straight(canvas, "met3", dac["ta"], sa["ta"])
    vg = straight(canvas, "met3", sa["vg"], sb["vg"])
    half = sa["ci"].height // 2
    y = sa["ci"].center_y
    via_point(canvas, sa["ci"].right - half, y, "met1", "met2", 2 * half)
    via_point(canvas, sb["ci"].left + half, y, "met1", "met2", 2 * half)
    route(canvas, "met2", [(sa["ci"].right - half, y), (sb["ci"].left + half, y)], 2 * half)

    # pins
    wires = {"vg": ("met3", vg), "out": ("met1", sa["ci"]), "ta": ("met3", ta), "tb": ("met3", sb["tb"]),
             "s": ("met3", summing["s"]), cap_array.DUMMY: ("met1", sa[cap_array.DUMMY])}
    for port in params.ports:
        if port in wires:
            layer, box = wires[port]
        else:
            owner = next(one for one in (sa, sb, dac, summing) if port in one and port != cap_array.DUMMY)
            layer, box = "met1", owner[port]
        canvas.pin(port, layer, box)
    return canvas


def straight(canvas, layer, first, second):
    """A wire the height of two buses in line that joins the end of the first to the start of the second."""
    if (first.bottom, first.top) != (second.bottom, second.top) or first.right > second.left:
        raise ValueError(f"buses {first} and {second} are not in line, the first on the left")
    canvas.rect(layer, Box(first.right, first.bottom, second.left, first.top))
    return Box(first.left, first.bottom, second.right, first.top)
