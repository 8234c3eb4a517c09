from pismo import kit, npn, ring

RULES = kit.RULES


def test_tracks_keep_the_wide_metal_space():
    assert npn.COLLECTOR_WIDTH > 0.39 and npn.TRACK_SPACE >= RULES["Mn.e"]
    assert npn.STRAP_SPACE >= RULES["Mn.e"]
    assert 2 * npn.EMITTER_SPLIT >= RULES["Mn.e"]
    assert npn.ROW_GAP >= RULES["Mn.e"]


def test_tracks_and_stubs_are_wide_enough():
    assert npn.BASE_WIDTH >= RULES["Mn.a"]
    assert npn.BASE_STUB >= RULES["M1.a"]


def test_collector_stub_clears_the_kit_emitter_metal1():
    gap = kit.NPN_COLLECTOR_M1[1] - kit.NPN_EMITTER_M1[3]
    assert gap >= RULES["M1.e"]


def test_well_ring_keeps_its_spacing_to_the_substrate_tie():
    assert ring.WELL_ENCLOSURE >= RULES["NW.e"]
    assert ring.ACTIV_WIDTH >= RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
