# Template tests

import pytest

from esdualrail import template


def test_whole_sites_pass():
    assert template.check_width(5.76) == 12


def test_width_just_off_a_site_fails():
    with pytest.raises(ValueError):
        template.check_width(5.765)


def test_zero_width_fails():
    with pytest.raises(ValueError):
        template.check_width(0.0)


def test_precharge_bands_keep_the_spacing_rule():
    assert template.PRECHARGE_FALSE[0] - template.PRECHARGE_TRUE[1] >= template.DYNAMIC_SPACING_MIN


def test_false_band_mirrors_the_true_band():
    low, high = template.PRECHARGE_TRUE
    assert template.PRECHARGE_FALSE == (round(template.mirror_y(high), 3), round(template.mirror_y(low), 3))


def test_site_lef_names_the_size():
    text = template.site_lef()
    assert text.startswith("# Written by")
    assert "SIZE 0.48 BY 7.56 ;" in text
    assert "SYMMETRY X Y ;" in text
