from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


@dataclass
class Pin:
    name: str
    layer: tuple
    box: db.DBox


@dataclass
class Cell:
    name: str
    layout: db.Layout
    top: db.Cell
    pins: list = field(default_factory=list)
    subcircuit: str = ""
    properties: dict = field(default_factory=dict)

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        # Without timestamps two builds of one layout give the same bytes.
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.subcircuit)
