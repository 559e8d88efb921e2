import importlib.util
import pathlib
import sys

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

spec = importlib.util.spec_from_file_location("ota_bode_copy", pathlib.Path(__file__).resolve().parent / "ota_bode_copy.py")
ota_bode_copy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota_bode_copy)

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss_hot, 1.62 V, 125 C"}
DATA = pathlib.Path("build/study")
TARGET = pathlib.Path("doc/figures/ota_bode.png")


def plot(curves, target):
    with matplotlib.style.context("default"):
        figure = Figure(figsize=(7, 6))
        FigureCanvasAgg(figure)
        gain, phase = figure.subplots(2, 1, sharex=True)
        for corner, rows in curves.items():
            frequency = [row[0] for row in rows]
            gain.semilogx(frequency, [row[1] for row in rows], label=CORNERS[corner])
            phase.semilogx(frequency, [row[2] for row in rows], label=CORNERS[corner])
        gain.axhline(0, color="k", linewidth=0.8)
        gain.set_ylabel("gain (dB)")
        gain.set_title("OTA open-loop gain, ota_ac configuration, extracted netlist")
        gain.legend()
        gain.grid(True, which="both", linewidth=0.3)
        phase.set_xlabel("frequency (Hz)")
        phase.set_ylabel("phase (deg)")
        phase.set_yticks(range(-225, 1, 45))
        phase.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        target.parent.mkdir(parents=True, exist_ok=True)
        # the Software key would carry the matplotlib version into the file
        figure.savefig(target, dpi=100, metadata={"Software": None})


def main():
    curves = {}
    for corner in CORNERS:
        path = DATA / f"ota_bode_{corner}.txt"
        if not path.exists():
            raise ota_bode_copy.BodeError(f"no {path}; run make study-ota")
        curves[corner] = ota_bode_copy.rows(path.read_text())
    plot(curves, TARGET)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    try:
        main()
    except (ota_bode_copy.BodeError, OSError) as error:
        print(f"ota_bode_plot: {error}", file=sys.stderr)
        sys.exit(1)
