from .coupler import coupler
from .device import npn_device
from .floorplan import block
from .hbt_mirror import hbt_mirror
from .mos_mirror import mos_mirror
from .pair import pair
from .quad import quad
from .resistor import resistor
from .unit import npn_unit

CELLS = {
    "npn_unit": lambda: npn_unit(name="npn_unit"),
    "pair_npn": lambda: pair(units=2, pattern="ABBA", name="pair_npn"),
    "pair_npn1": lambda: pair(units=1, name="pair_npn1"),
    "pair_npn3": lambda: pair(units=3, name="pair_npn3"),
    "pair_npn4": lambda: pair(units=4, name="pair_npn4"),
    "quad_npn": lambda: quad(units=2, pattern="ABCD/DCBA", rings=("p", "n"), name="quad_npn"),
    "quad_npn4": lambda: quad(units=4, name="quad_npn4"),
    "mirror_hbt": lambda: hbt_mirror(6, 6, name="mirror_hbt"),
    "mirror_mos": lambda: mos_mirror(device="sg13_lv_nmos", input_fingers=4, output_fingers=4, width=6.0, length=3.0,
                                     name="mirror_mos"),
    "resistor_rppd": lambda: resistor(330, width=2, name="resistor_rppd"),
    "coupler_cmim": lambda: coupler(2e-12, bottom="PLUS", name="coupler_cmim"),

    # OFF-GRID CASES
    # Sizes that once drew the MOS mirror's ring or gate contacts off the 5 nm grid.
    "mirror_mos_pmos7": lambda: mos_mirror(device="sg13_lv_pmos", input_fingers=16, output_fingers=[7, 8, 8, 6, 3, 3, 2],
                                           width=0.745, length=2.01, name="mirror_mos_pmos7"),
    "mirror_mos_narrow": lambda: mos_mirror(device="sg13_lv_nmos", width=0.745, length=1.0, name="mirror_mos_narrow"),
    "mirror_mos_odd_length": lambda: mos_mirror(device="sg13_lv_nmos", input_fingers=2, output_fingers=[1], width=1.0,
                                                length=1.005, name="mirror_mos_odd_length"),

    # MICROMIXER SIZES
    "device_q1": lambda: npn_device(6, degeneration=75, name="device_q1"),
    "device_qc2": lambda: npn_device(6, name="device_qc2"),
    "device_qb": lambda: npn_device(2, degeneration=225, diode=True, name="device_qb"),
    "mirror_q3q2": lambda: hbt_mirror(6, 6, degeneration=75, name="mirror_q3q2"),
    "coupler_lo": lambda: coupler(1e-12, bottom="PLUS", name="coupler_lo"),
    "coupler_bypass": lambda: coupler(1e-12, name="coupler_bypass"),
    "resistor_lo_bias": lambda: resistor(2000, width=2, name="resistor_lo_bias"),
    "device_ptat_a": lambda: npn_device(1, diode=True, name="device_ptat_a"),
    "device_ptat_b": lambda: npn_device(8, degeneration=1790, name="device_ptat_b"),
    "device_stack": lambda: npn_device(1, degeneration=1416, diode=True, name="device_stack"),
    "resistor_lo_offset": lambda: resistor(1052, width=2, name="resistor_lo_offset"),
    "resistor_sense": lambda: resistor(18400, width=0.5, name="resistor_sense"),
    "mirror_bias": lambda: mos_mirror(device="sg13_hv_pmos", input_fingers=1, output_fingers=[1, 1, 16, 2, 2, 16, 1],
                                      width=10.0, length=1.0, name="mirror_bias"),

    # MICROMIXER WAKE-UP
    "mirror_sense": lambda: hbt_mirror(7, 8, degeneration=1416, name="mirror_sense"),
    "mirror_sink": lambda: mos_mirror(device="sg13_lv_nmos", input_fingers=3, output_fingers=3, width=2.0, length=2.0,
                                      name="mirror_sink"),

    # ROUTED TEST BLOCK
    "resistor_load": lambda: resistor(8000, width=0.5, name="resistor_load"),
}

BLOCKS = {
    "routed_pair_load": lambda: block("blocks/routed_pair_load/floorplan.toml"),
}
