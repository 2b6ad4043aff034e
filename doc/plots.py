"""Makes doc/tuning.png and doc/lock.png (python3 doc/plots.py SETTLE_DAT), doc/phase_noise.png
(python3 doc/plots.py --noise PHASE_NOISE_DAT) or doc/pfd_schematic.png (python3 doc/plots.py --schematic SVG)."""

import io
import re
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import decks  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import sim  # noqa: E402

CONTROL = np.linspace(0.2, 0.5, 7)
FOLDER = ROOT / "build" / "plots"


def point_for(band):
    return decks.typical(FOLDER / f"band{band}")


def curve(band):
    point = point_for(band)
    return [decks.oscillator(point, band, vctrl, f"v{int(vctrl * 1000)}")[0] for vctrl in CONTROL]


def tuning():
    with ProcessPoolExecutor(max_workers=4) as pool:
        curves = list(pool.map(curve, range(16)))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, frequencies in enumerate(curves):
        axes.plot(CONTROL, np.array(frequencies) / 1e9, marker=".", label=str(band) if band % 3 == 0 else None)
    axes.axhspan(3.0, 4.75, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning by band, tt 0.7 V 25 C, schematic")
    axes.legend(title="band", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning.png")


def lock(settle_dat):
    table = sim.read(Path(settle_dat))
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], 0.35, "rise")
    fb = measure.crossings(t, table["v(fb)"], 0.35, "rise")
    nearest = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(t * 1e6, table["v(vctrl)"], linewidth=0.6, label="vctrl")
    top.plot(t * 1e6, table["v(vint)"], linewidth=0.8, label="vint")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.set_title("Lock at tt, N = 19: settling run (transistor PFD, pump, bias; fitted ring and divider)", fontsize=8)
    bottom.plot(ref * 1e6, nearest * 1e12, marker=".", markersize=2, linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock.png")


def phase_noise(data):
    table = sim.read(Path(data))
    title = Path(data).read_text().split("\n")[1]
    corner = title.split(",")[1].strip() if title.startswith("#") else "?"
    f = table["frequency"]
    carrier = decks.N * decks.FREF
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for name, label, style in (("total", "total", "k-"), ("ring", "ring", "C0-"), ("resistor", "filter R", "C1-"),
                               ("pump", "pump", "C2-"), ("ring_free", "ring, free-running", "C0:")):
        level = table[name]
        psd = 2 * 10 ** (level / 10)
        text = label if name == "ring_free" else f"{label}, {noise.jitter_ps(f, psd, carrier):.2f} ps"
        axes.semilogx(f, level, style, linewidth=1.2 if name == "total" else 0.9, label=text)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-150, -50)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at clk_out (dBc/Hz)")
    axes.set_title(f"Phase noise by source, bench/noise.py at {corner}, N = 19, schematic\n"
                   "estimate from kick ISF and .noise, jitter 10 kHz to 125 MHz", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise.png")


def svg_styles(root):
    styles = {}
    for block in root.iter("{http://www.w3.org/2000/svg}style"):
        for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", block.text or ""):
            fields = dict(re.findall(r"([\w-]+):\s*([^;]+);", body))
            styles[name] = fields
    return styles


def schematic(svg, png=ROOT / "doc" / "pfd_schematic.png", width_px=5000):
    # xschem's SVG export holds only straight paths, filled pin shapes and plain text, so matplotlib
    # draws it again; ImageMagick's own renderer stops on the nesting depth of a large sheet.
    ns = "{http://www.w3.org/2000/svg}"
    root = ElementTree.parse(svg).getroot()
    styles = svg_styles(root)
    shapes, xs, ys = [], [], []
    for path in root.iter(ns + "path"):
        numbers = [float(v) for v in re.findall(r"-?[\d.]+(?:e-?\d+)?", path.get("d"))]
        points = list(zip(numbers[0::2], numbers[1::2]))
        if not points:
            raise ValueError(f"{svg}: empty path")
        style = styles[path.get("class")]
        shapes.append((points, path.get("d").rstrip().endswith("z"), style))
        xs += [p[0] for p in points]
        ys += [p[1] for p in points]
    labels = []
    for item in root.iter(ns + "text"):
        transform = item.get("transform")
        found = re.search(r"translate\(([-\d.e]+),\s*([-\d.e]+)\)(?:\s*rotate\(([-\d.e]+)\))?", transform)
        if found is None:
            raise ValueError(f"{svg}: text without a position")
        x, y, angle = float(found.group(1)), float(found.group(2)), -float(found.group(3) or 0)
        labels.append((x, y, angle, item.text or "", float(item.get("font-size")), item.get("fill")))
    if not shapes:
        raise ValueError(f"{svg}: no drawing")
    margin = 0.02 * (max(xs) - min(xs))
    left, right, top, bottom = min(xs) - margin, max(xs) + margin, min(ys) - margin, max(ys) + margin
    for x, y, *_ in labels:
        left, right, top, bottom = min(left, x), max(right, x + margin), min(top, y - margin), max(bottom, y)
    dpi = 100
    scale = width_px / (right - left)
    figure = plt.figure(figsize=(width_px / dpi, (bottom - top) * scale / dpi), dpi=dpi)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.axis("off")
    # xschem leaves the junction dots out of its SVG, so a dot goes wherever three wire ends meet
    ends = {}
    for points, closed, style in shapes:
        if not closed and style is styles["l1"]:
            for x, y in (points[0], points[-1]):
                key = (round(x, 2), round(y, 2))
                ends[key] = ends.get(key, 0) + 1
    junctions = [key for key, count in ends.items() if count >= 3]
    if junctions:
        axes.scatter(*zip(*junctions), s=9, color=styles["l1"]["stroke"], zorder=3, linewidths=0)
    for points, closed, style in shapes:
        if closed:
            axes.add_patch(Polygon(points, facecolor=style["fill"], edgecolor=style["stroke"], linewidth=0.5))
        else:
            axes.plot(*zip(*points), color=style["stroke"], linewidth=1.0, solid_capstyle="round")
    for x, y, angle, content, size, colour in labels:
        axes.text(x, y, content, rotation=angle, rotation_mode="anchor", fontsize=size * scale * 72 / dpi,
                  color=colour, ha="left", va="baseline", family="DejaVu Sans")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=dpi, facecolor="white")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=16).save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--noise":
        phase_noise(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "--schematic":
        schematic(sys.argv[2])
    elif len(sys.argv) == 2:
        lock(sys.argv[1])
        tuning()
    else:
        print("usage: plots.py SETTLE_DAT | plots.py --noise PHASE_NOISE_DAT | plots.py --schematic SVG",
              file=sys.stderr)
        sys.exit(2)
