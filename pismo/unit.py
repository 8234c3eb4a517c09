from .array_cell import build

PORTS = ["C", "B", "E", "SUB"]


def npn_unit(rings=("p",), name="npn_unit"):
    cell = build(name, ["A"], {"A": ("C", "B", "E")}, PORTS, rings, names={"A": "Q"}, dummies=False)
    cell.properties.update(units=1, pattern="A", common_centroid=False)
    return cell
