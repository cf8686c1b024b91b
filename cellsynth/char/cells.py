"""What the characteriser needs to know about each DDPL cell: its clock and its rails.

A DDPL n-type cell has one clock (precharge while low) and pairs (input rail, output rail):
the output rail rises in evaluation after its input rail rises (while the clock is high) and
falls when the clock falls.  The NOT is the buffer with its output rails swapped."""
from dataclasses import dataclass


@dataclass(frozen=True)
class DdplCell:
    name: str
    clock: str
    rails: tuple          # ((input, output), ...) in the order they are exercised

    @property
    def inputs(self):
        return tuple(i for i, _ in self.rails)

    @property
    def outputs(self):
        return tuple(o for _, o in self.rails)


DDPL_CELLS = {
    "ddpl_buf_x1": DdplCell("ddpl_buf_x1", "CK", (("A", "Y"), ("A_N", "Y_N"))),
    "ddpl_buf_x2": DdplCell("ddpl_buf_x2", "CK", (("A", "Y"), ("A_N", "Y_N"))),
}


def ddpl_cell(name):
    try:
        return DDPL_CELLS[name]
    except KeyError:
        raise SystemExit(f"char: no DDPL description for cell '{name}' "
                         f"(known: {', '.join(sorted(DDPL_CELLS))})")
