"""Line plots as SVG text, plain Python (no plotting dependency): the datasheets' figures.

    svg = line_plot([(xs, ys, label), ...], title=..., xlabel=..., ylabel=..., logy=False)

Axes with ticks at 1-2-5 steps (decades on a log axis), one colour per labelled series (series
sharing a label share its colour: e.g. every trace of one load case).  Output is deterministic
(fixed digits), so the same data always gives the same file.
"""
import math
from html import escape

W, H = 720, 400
ML, MR, MT, MB = 70, 160, 36, 48           # margins: left, right (legend), top, bottom
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf",
           "#7f7f7f"]


def _nice_ticks(lo, hi, n=6):
    if hi <= lo:
        hi = lo + 1.0
    raw = (hi - lo) / n
    mag = 10 ** math.floor(math.log10(raw))
    step = next(m * mag for m in (1, 2, 5, 10) if m * mag >= raw)
    first = math.ceil(lo / step) * step
    ticks, t = [], first
    while t <= hi + 1e-9 * step:
        ticks.append(round(t, 12))
        t += step
    return ticks


def _fmt(v):
    return f"{v:.6g}"


def line_plot(series, title="", xlabel="", ylabel="", logy=False, ylim=None, xlim=None,
              notes=()):
    """SVG text of a line plot.  series: [(xs, ys, label)]; logy: log10 y axis (values <= 0
    and outside ylim are clipped to it); notes: lines of text under the legend."""
    xs_all = [x for s in series for x in s[0]]
    ys_all = [y for s in series for y in s[1] if math.isfinite(y) and (not logy or y > 0)]
    x0, x1 = xlim or (min(xs_all), max(xs_all))
    if ylim:
        y0, y1 = ylim
    else:
        y0, y1 = min(ys_all), max(ys_all)
        if not logy:
            pad = 0.05 * (y1 - y0 or 1.0)
            y0, y1 = y0 - pad, y1 + pad
    if logy:
        ly0, ly1 = math.floor(math.log10(y0)), math.ceil(math.log10(y1))
    pw, ph = W - ML - MR, H - MT - MB

    def px(x):
        return ML + (x - x0) / (x1 - x0) * pw

    def py(y):
        if logy:
            y = min(max(y, 10 ** ly0), 10 ** ly1) if y > 0 else 10 ** ly0
            f = (math.log10(y) - ly0) / (ly1 - ly0)
        else:
            y = min(max(y, y0), y1)
            f = (y - y0) / (y1 - y0)
        return MT + ph - f * ph

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" '
           f'viewBox="0 0 {W} {H}" font-family="sans-serif" font-size="11">',
           f'<rect x="0" y="0" width="{W}" height="{H}" fill="white"/>',
           f'<text x="{W / 2:.1f}" y="20" text-anchor="middle" font-size="13">{escape(title)}</text>']
    # axes and grid
    for t in _nice_ticks(x0, x1):
        X = px(t)
        out.append(f'<line x1="{X:.2f}" y1="{MT}" x2="{X:.2f}" y2="{MT + ph}" stroke="#ddd"/>')
        out.append(f'<text x="{X:.2f}" y="{MT + ph + 14}" text-anchor="middle">{_fmt(t)}</text>')
    yt = ([10.0 ** k for k in range(ly0, ly1 + 1)] if logy else _nice_ticks(y0, y1))
    for t in yt:
        Y = py(t)
        lab = f"1e{int(round(math.log10(t)))}" if logy else _fmt(t)
        out.append(f'<line x1="{ML}" y1="{Y:.2f}" x2="{ML + pw}" y2="{Y:.2f}" stroke="#ddd"/>')
        out.append(f'<text x="{ML - 4}" y="{Y + 4:.2f}" text-anchor="end">{lab}</text>')
    out.append(f'<rect x="{ML}" y="{MT}" width="{pw}" height="{ph}" fill="none" stroke="black"/>')
    out.append(f'<text x="{ML + pw / 2:.1f}" y="{H - 10}" text-anchor="middle">{escape(xlabel)}</text>')
    out.append(f'<text x="14" y="{MT + ph / 2:.1f}" text-anchor="middle" '
               f'transform="rotate(-90 14 {MT + ph / 2:.1f})">{escape(ylabel)}</text>')
    labels = []
    for xs, ys, lab in series:
        if lab not in labels:
            labels.append(lab)
        col = COLOURS[labels.index(lab) % len(COLOURS)]
        pts = " ".join(f"{px(x):.2f},{py(y):.2f}" for x, y in zip(xs, ys)
                       if x0 <= x <= x1 and (math.isfinite(y) or logy))
        out.append(f'<polyline fill="none" stroke="{col}" stroke-width="0.8" '
                   f'stroke-opacity="0.8" points="{pts}"/>')
    for i, lab in enumerate(labels):
        Y = MT + 10 + 16 * i
        col = COLOURS[i % len(COLOURS)]
        out.append(f'<line x1="{ML + pw + 10}" y1="{Y}" x2="{ML + pw + 30}" y2="{Y}" '
                   f'stroke="{col}" stroke-width="2"/>')
        out.append(f'<text x="{ML + pw + 34}" y="{Y + 4}">{escape(lab)}</text>')
    for j, n in enumerate(notes):
        Y = MT + 16 * (len(labels) + 1) + 14 * j
        out.append(f'<text x="{ML + pw + 10}" y="{Y}" font-size="10">{escape(n)}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"
