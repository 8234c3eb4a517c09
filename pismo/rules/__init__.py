from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GDS_HEADER = bytes((0, 6, 0, 2))


class RuleError(RuntimeError):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    margin: float | None
    place: tuple | None
    note: str

    def line(self, path):
        verdict = "pass" if self.passed else "FAIL"
        margin = "margin -" if self.margin is None else f"margin {self.margin:.3f} um"
        place = "" if self.place is None else f" at ({self.place[0]:.3f}, {self.place[1]:.3f})"
        return f"{path} {self.rule} {verdict} {margin}{place}, {self.note}"


class Gds:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RuleError(f"{self.path}: no such GDS file")
        # KLayout also reads OASIS, DXF and CIF, so a garbled file could pass as one of those.
        with self.path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise RuleError(f"{self.path}: not a GDS file, its first record is no GDS header")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise RuleError(f"{self.path}: unreadable GDS ({str(error).splitlines()[0]})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{self.path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise RuleError(f"{self.path}: the top cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def extent(self):
        return db.Region(self.top.bbox())

    def to_dbu(self, value, what):
        steps = value / self.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{self.path}: {what} of {value} um is not on the {self.dbu} um database grid")
        return int(round(steps))
