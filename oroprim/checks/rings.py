import argparse
import dataclasses
import pathlib
import sys
import tomllib

import klayout.db as db

from ..tech import sky130 as tech

IMPLANT = {"p": "psdm", "n": "nsdm"}
DEVICE_IMPLANT = {"p": "nsdm", "n": "psdm"}   # a p-tap ring guards n-devices, an n-tap ring p-devices
GUARDS = ("devices", "dnwell")


@dataclasses.dataclass(frozen=True)
class Group:
    cell: str
    name: str
    tap: str             # "p" or "n", the ring's tap
    box: tuple = None    # um; without it every shape of the guarded kind in the cell
    guard: str = "devices"   # or "dnwell", the deep n-well that an n-tap ring runs round


@dataclasses.dataclass
class Finding:
    group: Group
    distance: float      # um from the group, or a deep n-well's edge, to the ring's inner edge; None without a ring
    limit: float
    place: tuple         # um, the group's centre

    @property
    def passed(self):
        return self.distance is not None and self.distance <= self.limit + 1e-9

    def __str__(self):
        where = f"{self.group.cell}/{self.group.name} at ({self.place[0]:.3f}, {self.place[1]:.3f})"
        if self.distance is None:
            return f"guard ring missing: {where}: no closed {self.group.tap}-tap ring encloses it"
        if self.group.guard == "dnwell" and not self.passed:
            return (f"guard ring missing: {where}: the inner edge of the nearest closed n-tap ring lies "
                    f"{self.distance:.3f} um from the deep n-well's edge, more than {self.limit:g} um")
        if self.group.guard == "dnwell":
            return f"ring found: {where}, the deep n-well's edge {self.distance:.3f} um from a closed n-tap ring's inner edge"
        if not self.passed:
            return (f"guard ring missing: {where}: the nearest closed {self.group.tap}-tap ring lies "
                    f"{self.distance:.3f} um away, more than {self.limit:g} um")
        return f"ring found: {where}, {self.distance:.3f} um inside a closed {self.group.tap}-tap ring"


def read_list(path):
    """The groups to check and the GDS pattern, from a TOML list. Any unknown or missing key fails."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such list") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None
    if set(data) - {"gds", "group"} or "gds" not in data or not data.get("group"):
        raise ValueError(f"{path}: needs gds = \"...{{cell}}...\" and at least one [[group]], and nothing else")
    groups = []
    for entry in data["group"]:
        if set(entry) - {"cell", "name", "tap", "box", "guard"} or not {"cell", "name", "tap"} <= set(entry):
            raise ValueError(f"{path}: a [[group]] takes cell, name, tap and an optional box and guard: {entry}")
        if entry["tap"] not in IMPLANT:
            raise ValueError(f"{path}: group {entry['name']}: tap is p or n, not {entry['tap']!r}")
        guard = entry.get("guard", "devices")
        if guard not in GUARDS:
            raise ValueError(f"{path}: group {entry['name']}: guard is devices or dnwell, not {guard!r}")
        if guard == "dnwell" and entry["tap"] != "n":
            raise ValueError(f"{path}: group {entry['name']}: a deep n-well is guarded by an n-tap ring")
        box = entry.get("box")
        if box is not None and (len(box) != 4 or not box[0] < box[2] or not box[1] < box[3]):
            raise ValueError(f"{path}: group {entry['name']}: box is [left, bottom, right, top] in um")
        groups.append(Group(entry["cell"], entry["name"], entry["tap"], tuple(box) if box else None, guard))
    return data["gds"], groups


def region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def load(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: holds no cell {name}")
    return layout, cell


def check_group(layout, cell, group, distance=None, gap=None):
    distance = tech.rule("ring.distance") if distance is None else distance
    gap = tech.rule("ring.gap") if gap is None else gap
    unit = round(1 / layout.dbu)

    if group.guard == "dnwell":
        shapes, kind = region(layout, cell, "dnwell"), "deep n-well"
    else:
        shapes = region(layout, cell, "diff") & region(layout, cell, DEVICE_IMPLANT[group.tap])
        kind = f"{'n' if group.tap == 'p' else 'p'}-diffusion"
    if group.box:
        shapes = shapes & db.Region(db.Box(*(round(value * unit) for value in group.box)))
    if shapes.is_empty():
        raise ValueError(f"{group.cell}/{group.name}: no {kind} to guard")
    guarded = shapes.bbox()
    place = (guarded.center().x / unit, guarded.center().y / unit)

    taps = region(layout, cell, "tap") & region(layout, cell, IMPLANT[group.tap])
    if group.tap == "n":
        taps = taps & region(layout, cell, "nwell")
    if gap > 0:
        taps = taps.sized(round(gap * unit / 2))
    best = None
    for polygon in taps.merged().each():
        for k in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(k))).bbox()
            edges = (guarded.left - hole.left, hole.right - guarded.right, guarded.bottom - hole.bottom, hole.top - guarded.top)

            # a deep n-well's ring may run just inside or just outside its edge
            if group.guard == "dnwell" and hole.contains(guarded.center()):
                space = max(abs(edge) for edge in edges) / unit
            elif group.guard == "devices" and min(edges) >= 0:
                space = max(edges) / unit
            else:
                continue
            best = space if best is None else min(best, space)
    return Finding(group, best, distance, place)


def check(pattern, groups, root="."):
    findings = []
    for group in groups:
        layout, cell = load(pathlib.Path(root, pattern.format(cell=group.cell)), group.cell)
        findings.append(check_group(layout, cell, group))
    return findings


def worst(findings):
    """The finding furthest from passing: a missing ring first, then the greatest distance."""
    return max(findings, key=lambda one: (one.distance is None, one.distance or 0.0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.checks.rings")
    parser.add_argument("list", help="TOML list of the guarded groups")
    parser.add_argument("--root", default=".", help="folder the list's GDS pattern is relative to")
    args = parser.parse_args(argv)
    try:
        pattern, groups = read_list(args.list)
        findings = check(pattern, groups, args.root)
    except ValueError as error:
        print(f"ring check failed to run: {error}")
        return 2
    for finding in findings:
        print(finding)
    failed = [finding for finding in findings if not finding.passed]
    print(f"{len(findings) - len(failed)} of {len(findings)} groups guarded; worst: {worst(findings)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
