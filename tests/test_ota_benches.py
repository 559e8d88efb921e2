import cmath
import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "ota_op"
SCRIPT = ROOT / "benches" / "ota_op.py"

spec = importlib.util.spec_from_file_location("ota_op", SCRIPT)
ota_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_op)


def case(name):
    return (CASES / name).read_text()


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def complex_text(rows):
    return "".join(" ".join(f"{x:.10e}" for x in [row[0]] + [part for value in row[1:] for part in (value.real, value.imag)]) + "\n"
                   for row in rows)


def one_pole(fc, phase, beta=0.25, points=81):
    """A loop of |T| = fc/f and fixed phase from 10 kHz to 10 GHz, with A = T/beta."""
    rows = []
    for k in range(points):
        frequency = 1e4 * 10 ** (6 * k / (points - 1))
        loop = polar(fc / frequency, phase)
        rows.append([frequency, loop, loop / beta])
    return rows


def ramp(slope, swing=0.8, start=5e-9, stop=60e-9, step=20e-12):
    rows, time = [], 0.0
    while time <= stop + 1e-15:
        value = 0.0 if time <= start else math.copysign(min(abs(slope) * (time - start), abs(swing)), swing)
        rows.append((time, value))
        time += step
    return rows


# netlist parsing

def test_schematic_devices_carry_their_paths_and_top_nets():
    devices, ports = ota_op.mos_devices(case("schematic.spice"))
    assert ports == ota_op.PORTS
    found = {device.path: device for device in devices}
    assert sorted(found) == ["xmcascodes_3", "xmsecond_1", "xmtail_0", "xmtail_1", "xxpair.xm0", "xxpair.xm1", "xxpair.xm2"]
    assert found["xxpair.xm1"].nets == {"d": "x1a", "g": "inp", "s": "vs", "b": "vs"}
    assert found["xmsecond_1"].nets["s"] == "0"
    assert found["xxpair.xm1"].probe == "@m.xdut.xxpair.xm1.msky130_fd_pr__pfet_01v8"


def test_schematic_dummies_and_spacers_are_not_in_use():
    devices, _ = ota_op.mos_devices(case("schematic.spice"))
    assert sorted(device.path for device in devices if not device.in_use()) == ["xmcascodes_3", "xmtail_0", "xxpair.xm0"]


def test_extracted_devices_and_net_pieces():
    devices, ports = ota_op.mos_devices(case("extracted.spice"))
    assert ports == ota_op.PORTS
    assert [device.path for device in devices] == ["x0", "x1", "x2", "x3"]
    assert [device.in_use() for device in devices] == [True, False, True, False]
    assert devices[2].probe == "@m.xdut.x2.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit ota"),
    (".subckt other a b\n.ends\n", "no subcircuit ota"),
    (".subckt ota inp inn\nxc inp inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends\n", "no MOS device"),
    (".subckt ota inp inn\nx1 inp inn 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "a MOS has four"),
    (".subckt ota inp inn\nx1 inp inn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n", "cannot probe"),
    (".subckt ota inp inn\nm1 inp inn 0 0 nmos w=1 l=1\n.ends\n", "bare MOS"),
    (".subckt sub a b\nx1 a b a b sky130_fd_pr__nfet_01v8\n.ends\n.subckt ota inp inn\nx2 inp sub\n.ends\n", "ports"),
    ("+ inp inn\n.subckt ota inp inn\n.ends\n", "continuation"),
])
def test_garbled_or_empty_netlist_fails(text, message):
    with pytest.raises(ota_op.BenchError, match=message):
        ota_op.mos_devices(text)


def test_deck_needs_every_port():
    devices, ports = ota_op.mos_devices(case("schematic.spice"))
    text = ota_op.deck("header.spice", "cells.spice", devices, ports)
    assert "Xdut inp inn outp outn cmc vcm vcmi ibias vdd 0 ota" in text
    assert text.count("echo device ") == len(devices)
    with pytest.raises(ota_op.BenchError, match="lacks ports cmc"):
        ota_op.deck("header.spice", "cells.spice", devices, [port for port in ports if port != "cmc"])


# figures from the log

def test_headroom_just_past_the_goal_names_its_finger():
    devices, _ = ota_op.mos_devices(case("schematic.spice"))
    margin, path, vds, vdsat = ota_op.headroom(case("schematic_op.txt"), devices)
    assert path == "xxpair.xm2"
    assert 1000 * margin == pytest.approx(49.9)
    assert 1000 * margin < 50


def test_headroom_takes_the_least_in_either_order():
    devices, _ = ota_op.mos_devices(case("schematic.spice"))
    log = case("schematic_op.txt")
    lines = log.splitlines()
    assert ota_op.headroom(log, devices)[1] == "xxpair.xm2"
    assert ota_op.headroom("\n".join(reversed(lines)), list(reversed(devices)))[1] == "xxpair.xm2"
    swapped = log.replace("xxpair.xm1 -0.6 -0.35", "xxpair.xm1 -0.3 -0.26")
    assert ota_op.headroom(swapped, devices)[1] == "xxpair.xm1"
    assert ota_op.headroom(swapped, list(reversed(devices)))[1] == "xxpair.xm1"


@pytest.mark.parametrize("old, new, message", [
    ("device xxpair.xm2 0.3001 0.2502\n", "", "no operating point for xxpair.xm2"),
    ("xxpair.xm2 0.3001 0.2502", "xxpair.xm2 0.3001", "garbled device line"),
    ("xxpair.xm2 0.3001 0.2502", "xxpair.xm2 0.3001 vdsat", "not a number"),
    ("xxpair.xm2 0.3001 0.2502", "xxpair.xm2 nan 0.2502", "not a finite number"),
])
def test_missing_or_garbled_device_line_fails(old, new, message):
    devices, _ = ota_op.mos_devices(case("schematic.spice"))
    with pytest.raises(ota_op.BenchError, match=message):
        ota_op.headroom(case("schematic_op.txt").replace(old, new), devices)


def test_supply_current_must_be_there_once():
    assert ota_op.supply(case("schematic_op.txt")) == pytest.approx(0.000531855)
    with pytest.raises(ota_op.BenchError):
        ota_op.supply(case("schematic_op.txt").replace("idd 0.000531855\n", ""))
    with pytest.raises(ota_op.BenchError):
        ota_op.supply(case("schematic_op.txt") + "idd 0.0005\n")


# loop figures

def test_phase_margin_just_under_the_goal():
    frequency, margin, gbw = ota_op.loop_figures(ota_op.complex_table(complex_text(one_pole(40e6, -120.1)), 2))
    assert frequency == pytest.approx(40e6, rel=1e-6)
    assert margin == pytest.approx(59.9, abs=1e-6)
    assert gbw == pytest.approx(160e6, rel=1e-6)


def test_gbw_just_under_the_goal():
    _, _, gbw = ota_op.loop_figures(ota_op.complex_table(complex_text(one_pole(27.475e6, -100)), 2))
    assert gbw == pytest.approx(109.9e6, rel=1e-6)
    assert gbw < 110e6


def test_phase_unwraps_through_180_degrees():
    rows = [[1e6, polar(2, -170), polar(8, -170)], [1e7, polar(0.5, 170), polar(2, 170)]]
    _, margin, _ = ota_op.loop_figures(rows)
    assert margin == pytest.approx(0, abs=1e-9)


def test_least_margin_of_two_crossings_in_either_order():
    good = [[1e6, polar(2, -100), 0], [1e7, polar(0.5, -110), 0]]
    poor = [[2e7, polar(2, -120), 0], [1e8, polar(0.5, -130), 0]]
    first = ota_op.loop_figures(good + poor)
    assert first[0] == pytest.approx(10 ** 6.5)
    assert first[1] == pytest.approx(55)
    second = ota_op.loop_figures([[1e6, polar(2, -120), 0], [1e7, polar(0.5, -130), 0],
                                  [2e7, polar(2, -100), 0], [1e8, polar(0.5, -110), 0]])
    assert second[1] == pytest.approx(55)


@pytest.mark.parametrize("rows, message", [
    ([[1e4, polar(0.9, -90), 1], [1e5, polar(0.1, -90), 1]], "not above 1"),
    ([[1e4, polar(9, -90), 1], [1e5, polar(2, -90), 1]], "never falls"),
])
def test_loop_without_a_crossing_fails(rows, message):
    with pytest.raises(ota_op.BenchError, match=message):
        ota_op.loop_figures(rows)


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("1e4 1 0 1 0\n", "too few"),
    ("1e4 1 0 1 0\n1e5 1 0\n", "garbled"),
    ("1e4 1 0 1 0\n1e5 one 0 1 0\n", "not a number"),
    ("1e5 1 0 1 0\n1e4 1 0 1 0\n", "does not rise"),
])
def test_garbled_data_table_fails(text, message):
    with pytest.raises(ota_op.BenchError, match=message):
        ota_op.complex_table(text, 2)


# slew

@pytest.mark.parametrize("swing", [0.8, -0.8])
def test_slew_of_a_ramp_in_either_direction(swing):
    assert ota_op.slew(ramp(120e6, swing)) == pytest.approx(120, rel=1e-6)


def test_slew_takes_the_steepest_window_in_either_order():
    # 100 V/us up to 0.4 V, then 150 V/us, and the other way round
    def bent(first, second):
        rows, time = [], 0.0
        while time <= 60e-9:
            late = max(time - 5e-9, 0)
            knee = 0.4 / first
            value = first * late if late <= knee else min(0.4 + second * (late - knee), 0.8)
            rows.append((time, value))
            time += 20e-12
        return rows
    assert ota_op.slew(bent(100e6, 150e6)) == pytest.approx(150, rel=1e-3)
    assert ota_op.slew(bent(150e6, 100e6)) == pytest.approx(150, rel=1e-3)


def test_no_step_fails():
    with pytest.raises(ota_op.BenchError, match="no step"):
        ota_op.slew(ramp(120e6, 0.05))


# the whole script, with a stand-in for ngspice

def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return folder


def run_script(tmp_path, body, netlist="schematic.spice"):
    work = tmp_path / "run"
    work.mkdir()
    data = tmp_path / "data"
    data.mkdir()
    (data / "differential.txt").write_text(complex_text(one_pole(40e6, -100)))
    (data / "common.txt").write_text("".join(f"{row[0]:.10e} {row[1].real:.10e} {row[1].imag:.10e}\n"
                                             for row in one_pole(30e6, -115)))
    (data / "step.txt").write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in ramp(120e6)))
    shutil.copy(CASES / "schematic_op.txt", data / "log")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(CASES / netlist),
               SIGNOFF_DIR=str(work), DATA=str(data),
               PATH=f"{fake_ngspice(tmp_path, body)}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures_printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


GOOD = 'cp "$DATA"/*.txt .\ncat "$DATA/log"\n'


def test_script_prints_every_figure(tmp_path):
    result = run_script(tmp_path, GOOD)
    assert result.returncode == 0, result.stderr
    found = figures_printed(result.stdout)
    assert sorted(found) == ["cm_fc_mhz", "cm_pm_deg", "fc_mhz", "gbw_mhz", "headroom_mv", "idd_ma", "pm_deg", "slew_v_us"]
    assert float(found["headroom_mv"]) == pytest.approx(49.9)
    assert float(found["pm_deg"]) == pytest.approx(80)
    assert float(found["gbw_mhz"]) == pytest.approx(160)
    assert float(found["cm_pm_deg"]) == pytest.approx(65)
    assert float(found["idd_ma"]) == pytest.approx(0.5319, abs=1e-4)
    assert "least headroom in xxpair.xm2" in result.stdout


@pytest.mark.parametrize("body, message", [
    ('cat "$DATA/log"\nexit 1\n', "exited with 1"),
    (GOOD + 'echo "Error: no such vector loop"\n', "no such vector"),
    (GOOD + 'echo "doAnalyses: TRAN:  Timestep too small; simulation aborted"\n', "aborted"),
    ('cp "$DATA"/differential.txt "$DATA"/step.txt .\ncat "$DATA/log"\n', "no common.txt"),
    ('cp "$DATA"/*.txt .\ngrep -v xxpair.xm2 "$DATA/log"\n', "no operating point"),
])
def test_script_fails_and_prints_no_figure(tmp_path, body, message):
    result = run_script(tmp_path, body)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures_printed(result.stdout)


def test_script_fails_on_an_empty_device_list(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt ota inp inn outp outn cmc vcm vcmi ibias vdd vss\n.ends\n")
    result = run_script(tmp_path, GOOD, netlist=empty)
    assert result.returncode != 0
    assert "no MOS device" in result.stderr
    assert not figures_printed(result.stdout)


# the second deck's nodesets from the first deck's print all

def test_levels_take_the_ota_nodes_only():
    log = ("bias = 1.8000000000e+00\nvdd#branch = -5.1e-04\nxdut.vs = 1.3690242994e+00\n"
           "xdut.vs__label1xt3 = 1.369e+00\nxdut.x25.x0.t1 = 1.2e+00\nidd 0.000512\n")
    assert ota_op.levels(log) == {"xdut.vs": pytest.approx(1.3690242994), "xdut.vs__label1xt3": pytest.approx(1.369)}


def test_garbled_level_fails():
    with pytest.raises(ota_op.BenchError, match="not a number"):
        ota_op.levels("xdut.vs = 1.3.6\n")


def test_response_deck_carries_every_level_as_a_nodeset():
    devices, ports = ota_op.mos_devices(case("schematic.spice"))
    levels = {f"xdut.n{k}": 0.1 * k for k in range(40)}
    text = ota_op.response_deck("header.spice", "cells.spice", ports, levels)
    cards = [line for line in text.splitlines() if line.startswith((".nodeset", "+ v("))]
    assert all(len(card) <= 200 for card in cards)
    assert sum(card.count("v(xdut.n") for card in cards) == 40
    assert "v(xdut.n7)=0.7" in text
    assert ".nodeset" not in ota_op.response_deck("header.spice", "cells.spice", ports, {})
