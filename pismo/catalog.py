from .pair import pair
from .quad import quad
from .unit import npn_unit

CELLS = {
    "npn_unit": lambda: npn_unit(name="npn_unit"),
    "pair_npn": lambda: pair(units=2, pattern="ABBA", name="pair_npn"),
    "pair_npn1": lambda: pair(units=1, name="pair_npn1"),
    "pair_npn3": lambda: pair(units=3, name="pair_npn3"),
    "pair_npn4": lambda: pair(units=4, name="pair_npn4"),
    "quad_npn": lambda: quad(units=2, pattern="ABCD/DCBA", rings=("p", "n"), name="quad_npn"),
    "quad_npn4": lambda: quad(units=4, name="quad_npn4"),
}
