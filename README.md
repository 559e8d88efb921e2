# oroprim

`oroprim` is a Python library of layout primitives for the SkyWater SKY130 process, and the
mixed-signal blocks built from them. Each primitive has a parameter dataclass, an Hdl21 netlist
generator and a klayout.db layout generator written apart from each other, so the schematic
that LVS compares is never taken from the layout. Devices are drawn by the library itself from
the kit's layers and the rule table in `oroprim/tech/sky130.py`.

The first block is the second stage of a mixed CT/DT 2-1 cascaded sigma-delta modulator: a
two-channel time-interleaved first-order switched-capacitor modulator with one integrator and
two five-level quantizers.

## Set-up and test

Two commands do all set-up on a fresh machine:

```
make        # creates .venv with hdl21, sky130-hdl21, klayout, numpy and pytest, then builds every GDS and netlist into build/
make test   # pytest, then signoff run on the every-landing configurations
```

`make lock` copies the locked specification into `signoff/` and compares it with `signoff lock`.
CI runs `.ci/run`, which calls `make test` and prints the open items and the listed test misses.

## Using the library

Each primitive has a module in `oroprim.primitives` with a parameter dataclass and two
generators: `netlist(params, name)` returns the Hdl21 module and `layout(params, name, library)`
draws the cell into a klayout.db layout. The dataclass checks the sizes when it is made, so a
device that the kit has no model for is refused before anything is drawn. This example builds a
pfet pair of W 8 um in 4 fingers and L 0.5 um into `pair_p8.gds` and `pair_p8.spice` in the
current folder:

```python
import klayout.db as db

from oroprim.draw import write_gds
from oroprim.primitives import pair
from oroprim.primitives.netlist import spice

params = pair.PairParams(device="pfet_01v8", w=8.0, l=0.5, fingers=4)

library = db.Layout()
pair.layout(params, "pair_p8", library)
write_gds(library, "pair_p8.gds")

with open("pair_p8.spice", "w") as netlist:
    netlist.write(spice(pair.netlist(params, "pair_p8")))
```

The other primitives are built the same way from `cap_array.CapArrayParams`,
`mirror.MirrorParams`, `res_array.ResArrayParams`, `tgate.TgateParams` and the rest. Their
parameters are listed in the design notes. `tests/test_readme.py` runs this example as it
stands here.

## Sign-off

The project needs the `signoff` command on the machine, with ngspice, Magic, Netgen and KLayout
and the sky130A kit under `PDK_ROOT`. It judges DRC, LVS, extraction and the specification's
rows over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Sign-off has two tiers.

| tier | configurations | what runs | when |
|---|---|---|---|
| every landing | `signoff/primitives.toml`, `signoff/stage2.toml` | the primitives' reference cells; the stage's laid-out cells extracted with wire resistance, with their benches at the five locked corners; 30 mismatch samples a corner of the comparator and of both sides' capacitor arrays; the stage as a schematic with its ratio and supply benches once a corner; the faults | `make test`, which CI runs |
| characterisation | `signoff/stage2_char.toml` | the full specification: nine corners, 30 samples of the stage's Cs/Ci, the transfer at every corner and 256 outputs a level at tt | `make char`, before a release |

Both tiers include `signoff/stage2_benches.toml`, which holds the stage's cells, its benches and
the project's rows on the OTA, so that the two run the same benches.
`make char` starts the characterisation in the background and returns; its log is
`build/char.log`. A release needs SIGNOFF PASS from both tiers at the release commit. The
stage is not laid out yet, so its rows are judged on its schematic, and the rows and benches
that are not built stand in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| oroprim/tech | layer map and rule table |
| oroprim/draw | shapes, contacts, via stacks, pin labels and the channel router of the blocks |
| oroprim/devices | own-drawn MOS rows, MiM units, resistor segments, PNPs and tap rings |
| oroprim/primitives | the primitives and their reference cells |
| oroprim/blocks/stage2 | the stage and its cells: the OTA, its switched-capacitor common-mode feedback, the comparator, the capacitor arrays, the threshold ladder, the switches, the clock block and the bias mirrors |
| oroprim/model | behavioural model of the stage and the cascade |
| oroprim/checks | the guard-ring rule check |
| benches | ngspice decks and bench scripts; benches/study holds studies outside sign-off |
| signoff | configurations, copies of the locked limits, open items |
| tests | pytest suite, cases/, fixtures/, faults/ and misses.md |
| doc | design notes and the design review |
