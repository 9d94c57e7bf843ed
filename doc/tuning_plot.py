# ============================================================================
# tuning_plot.py : tuning curves of a sign-off run as SVG
# ============================================================================

import re
import sys
from pathlib import Path

CORNERS = (("tt", "#1f5fa8"), ("ss_hot", "#b23a1c"), ("ff_cold", "#2f8a3a"))
FIGURE  = re.compile(r"^(vtune|f)_(\d+)_(v|ghz) = (\S+)$", re.MULTILINE)

# plot area in px, axes in V and GHz
WIDTH, HEIGHT = 560, 360
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 20, 50
VOLTS = (0.0, 1.4)
GIGAHERTZ = (8.8, 11.4)


def curve(post_log):
    """(VTUNE, f) points printed by the tuning bench's post script."""
    if not post_log.is_file():
        sys.exit(f"{post_log}: no such file, run the sign-off first")
    points = {}
    for kind, index, _, value in FIGURE.findall(post_log.read_text()):
        points.setdefault(int(index), {})[kind] = float(value)
    if len(points) < 3 or any(len(point) != 2 for point in points.values()):
        sys.exit(f"{post_log}: no complete tuning curve")
    return [(points[index]["vtune"], points[index]["f"]) for index in sorted(points)]


def place(volts, gigahertz):
    x = LEFT + (volts - VOLTS[0]) / (VOLTS[1] - VOLTS[0]) * (WIDTH - LEFT - RIGHT)
    y = HEIGHT - BOTTOM - (gigahertz - GIGAHERTZ[0]) / (GIGAHERTZ[1] - GIGAHERTZ[0]) \
        * (HEIGHT - TOP - BOTTOM)
    return x, y


def svg(curves, source):
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f"<!-- written by doc/tuning_plot.py from {source} -->",
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>']

    # grid and labels
    for tenth in range(0, 15, 2):
        volts = tenth / 10
        x, _ = place(volts, GIGAHERTZ[0])
        lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{HEIGHT - BOTTOM}" '
                     f'stroke="#ddd"/>')
        lines.append(f'<text x="{x:.1f}" y="{HEIGHT - BOTTOM + 16}" '
                     f'text-anchor="middle">{volts:.1f}</text>')
    for step in range(0, 14, 2):
        gigahertz = GIGAHERTZ[0] + step * 0.2
        _, y = place(VOLTS[0], gigahertz)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" '
                     f'stroke="#ddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" '
                     f'text-anchor="end">{gigahertz:.1f}</text>')
    lines.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - 12}" '
                 f'text-anchor="middle">VTUNE (V)</text>')
    lines.append(f'<text x="16" y="{(TOP + HEIGHT - BOTTOM) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(TOP + HEIGHT - BOTTOM) / 2})">'
                 f'frequency (GHz)</text>')

    # window of the typical corner
    for gigahertz in (9.5, 10.5):
        _, y = place(VOLTS[0], gigahertz)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" '
                     f'stroke="#888" stroke-dasharray="4 3"/>')

    # curves
    for row, (name, colour) in enumerate(CORNERS):
        points = " ".join("{:.1f},{:.1f}".format(*place(*point)) for point in curves[name])
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" '
                     f'stroke-width="2"/>')
        x, y = WIDTH - RIGHT - 90, TOP + 16 + 16 * row
        lines.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 20}" y2="{y - 4}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        lines.append(f'<text x="{x + 26}" y="{y}">{name}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: tuning_plot.py SPEC_FOLDER OUT.svg")
    folder = Path(argv[1])
    curves = {name: curve(folder / "tuning" / name / "post.log") for name, _ in CORNERS}
    Path(argv[2]).write_text(svg(curves, folder))
    print(f"tuning curves: {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
