from ifdyn.template import measure_gds


def test_two_kit_cells_agree(kit):
    a = measure_gds(kit, "sg13g2_inv_1")
    b = measure_gds(kit, "sg13g2_nand2_1")
    assert a == b
    assert (a.site, a.site_w, a.height) == ("CoreSite", 480, 3780)
