"""Technology data for SG13G2: rule table, layer map and row conventions (YAML beside this file).

Values are held in integer nanometres (the kit's grid is 5 nm) so that geometry is exact.
Another table can be given with $UDPL_TECH_DIR (a folder holding the same three files): the
tests use that to change one rule in a copy and see the layout follow."""
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent


def nm(um):
    return int(round(um * 1000))


@dataclass(frozen=True)
class Rule:
    name: str
    id: str
    key: str
    um: float
    deck: str
    what: str

    @property
    def nm(self):
        return nm(self.um)


class Tech:
    def __init__(self, folder=None):
        folder = Path(folder or os.environ.get("UDPL_TECH_DIR") or HERE)
        self.folder = folder
        self.table = yaml.safe_load((folder / "sg13g2_rules.yaml").read_text())
        self.rules = {k: Rule(k, v["id"], v["key"], float(v["um"]), v["deck"], v["what"])
                      for k, v in self.table["rules"].items()}
        self.layers = {k: tuple(v) for k, v in
                       yaml.safe_load((folder / "sg13g2_layers.yaml").read_text()).items()}
        self.row = yaml.safe_load((folder / "sg13g2_row.yaml").read_text())

    def __call__(self, name):
        """Rule value in nm, e.g. t('M1.b') -> 180."""
        return self.rules[name].nm

    def magic(self, name):
        """A value the kit's Magic technology implies (rule table, section magic), in nm."""
        return nm(float(self.table["magic"][name]["um"]))

    def area(self, name):
        """Area rule in nm^2."""
        return int(round(self.rules[name].um * 1e6))

    def layer(self, name):
        return self.layers[name]

    def r(self, *path):
        """Row convention in nm, e.g. t.r('rail', 'width') -> 440."""
        v = self.row
        for p in path:
            v = v[p]
        if isinstance(v, (list, tuple)):
            return [nm(x) for x in v]
        return nm(v)

    @property
    def grid(self):
        return self("grid")

    def snap_up(self, v):
        g = self.grid
        return -(-v // g) * g

    def snap_down(self, v):
        g = self.grid
        return (v // g) * g


@lru_cache(maxsize=None)
def _cached(folder):
    return Tech(folder)


def tech():
    return _cached(os.environ.get("UDPL_TECH_DIR") or str(HERE))
