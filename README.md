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
make test   # pytest, then signoff run on every configuration in signoff/
```

`make lock` copies the locked specification into `signoff/` and compares it with `signoff lock`.
CI runs `.ci/run`, which calls `make test` and prints the open items and the listed test misses.

## Sign-off

The project needs the `signoff` command on the machine, with ngspice, Magic, Netgen and KLayout
and the sky130A kit under `PDK_ROOT`. It judges DRC, LVS, extraction and the specification's
rows over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| oroprim/tech | layer map and rule table |
| oroprim/draw | shapes, contacts, via stacks and pin labels |
| oroprim/devices | own-drawn MOS rows and tap rings |
| oroprim/primitives | the primitives and their reference cells |
| oroprim/model | behavioural model of the stage and the cascade |
| oroprim/checks | the guard-ring rule check |
| benches | ngspice decks |
| signoff | configurations, copies of the locked limits, open items |
| tests | pytest suite, cases/, fixtures/, faults/ and misses.md |
| doc | design notes and the design review |
