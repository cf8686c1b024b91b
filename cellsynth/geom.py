"""Shapes in integer nanometres: rectangles per layer, labels, and the nets they carry."""
from dataclasses import dataclass, field


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    channel: bool = False     # drawn by the channel router (pads, bridges, their contacts)

    def __post_init__(self):
        if self.x0 > self.x1:
            self.x0, self.x1 = self.x1, self.x0
        if self.y0 > self.y1:
            self.y0, self.y1 = self.y1, self.y0

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def mirrored(self, axis2):
        """Mirror about x = axis2/2 (axis2 = twice the axis, to stay in integers)."""
        return Rect(self.layer, axis2 - self.x1, self.y0, axis2 - self.x0, self.y1, self.net, self.channel)


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Shapes:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)      # pin name -> list of Metal1 Rects

    def add(self, layer, x0, y0, x1, y1, net=""):
        r = Rect(layer, int(x0), int(y0), int(x1), int(y1), net)
        self.rects.append(r)
        return r

    def extend(self, other):
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)
        for k, v in other.pins.items():
            self.pins.setdefault(k, []).extend(v)

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]
