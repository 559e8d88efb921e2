import subprocess
import sys

import klayout.db as db
import pytest

from oroprim.primitives import pair
from oroprim.tech import sky130 as tech

from .conftest import ROOT, labelled_pins, subckt_ports

SECTION = "## Using the library"


def example(text, heading=SECTION):
    """The one python block under a heading of the README, up to the next heading."""
    lines = text.split("\n")
    if heading not in lines:
        raise ValueError(f"no section {heading!r} in the README")
    start = lines.index(heading) + 1
    end = next((k for k in range(start, len(lines)) if lines[k].startswith("## ")), len(lines))
    blocks, block = [], None
    for line in lines[start:end]:
        if block is None and line.strip() == "```python":
            block = []
        elif block is not None and line.strip() == "```":
            blocks.append("\n".join(block) + "\n")
            block = None
        elif block is not None:
            block.append(line)
    if block is not None:
        raise ValueError(f"the python block under {heading!r} is not closed")
    if len(blocks) != 1:
        raise ValueError(f"{len(blocks)} python blocks under {heading!r}, not one")
    return blocks[0]


def fingers(text):
    """Every transistor of a SPICE text as (name, d, g, s, b, model, parameters)."""
    found = []
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("xm"):
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append((*words[:6], parameters))
    return found


def test_readme_example_builds_the_pfet_pair(tmp_path):
    code = example((ROOT / "README.md").read_text())
    (tmp_path / "example.py").write_text(code)
    run = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    gds = tmp_path / "pair_p8.gds"
    netlist = tmp_path / "pair_p8.spice"
    assert gds.is_file() and netlist.is_file()

    assert labelled_pins(gds, "pair_p8") == pair.PORTS
    layout = db.Layout()
    layout.read(str(gds))
    well = layout.find_layer(*tech.LAYERS["nwell"])
    assert well is not None and not layout.cell("pair_p8").bbox_per_layer(well).empty()

    text = netlist.read_text()
    assert subckt_ports(text, "pair_p8") == pair.PORTS
    devices = fingers(text)
    assert {device[5] for device in devices} == {"sky130_fd_pr__pfet_01v8"}
    assert {(device[6]["w"], device[6]["l"]) for device in devices} == {("'2'", "'0.5'")}
    gates = [device[2] for device in devices]
    assert gates.count("ga") == gates.count("gb") == 4


def test_example_is_the_block_of_its_own_section():
    text = "# x\n\n## Using the library\n\n```python\nprint(1)\n```\n\n## Next\n\n```python\nprint(2)\n```\n"
    assert example(text) == "print(1)\n"


@pytest.mark.parametrize("text", [
    "# x\n\n## Set-up\n\n```python\nprint(1)\n```\n",
    "# x\n\n## Using the library\n\nno code\n\n## Next\n\n```python\nprint(2)\n```\n",
    "# x\n\n## Using the library\n\n```python\nprint(1)\n```\n\n```python\nprint(2)\n```\n",
    "# x\n\n## Using the library\n\n```python\nprint(1)\n",
    "",
])
def test_missing_or_garbled_example_fails(text):
    with pytest.raises(ValueError):
        example(text)
