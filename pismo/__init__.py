from .pair import pair
from .quad import quad
from .unit import npn_unit
