# ------------------------------------------------------------------
# test_corners.py : corner names and rail voltages
# ------------------------------------------------------------------

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.corners import corner_name, parse_corner


def test_equal_rail_corner():
    corner = parse_corner("tt_025C_1v80")
    assert (corner.process, corner.temperature) == ("tt", 25.0)
    assert corner.rails == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0,
                            "LOWLVPWR": 1.8, "VPWRIN": 1.8, "KAPWR": 1.8}
    assert corner.equal_rails


def test_rail_pair_corner_keeps_kapwr_at_vpwr():
    corner = parse_corner("tt_025C_1v80_1v20")
    assert corner.rails["LOWLVPWR"] == corner.rails["VPWRIN"] == 1.2
    assert corner.rails["KAPWR"] == corner.rails["VPWR"] == corner.rails["VPB"] == 1.8
    assert not corner.equal_rails


def test_kapwr_of_its_own():
    corner = parse_corner("tt_025C_1v80_1v20_ka1v40")
    assert (corner.vpwr, corner.vin, corner.kapwr) == (1.8, 1.2, 1.4)
    assert parse_corner("ss_100C_1v60_ka1v20").vin == 1.6


def test_negative_temperature_and_names_round_trip():
    for name in ("ff_n40C_1v95", "ss_100C_1v60", "tt_025C_1v80_1v20_ka1v20"):
        assert corner_name(parse_corner(name)) == name
    assert parse_corner("ff_n40C_1v95").temperature == -40.0


def test_extrapolated_just_past_each_end():
    assert not parse_corner("tt_125C_1v80").extrapolated
    assert parse_corner("tt_126C_1v80").extrapolated
    assert not parse_corner("tt_n40C_1v80").extrapolated
    assert parse_corner("tt_n41C_1v80").extrapolated


@pytest.mark.parametrize("name", ["", "tt_25C_1v80", "tt_025C_1.80", "xx_025C_1v80",
                                  "tt_025C_1v80_1v80", "tt_025C_1v80_0v00",
                                  "tt_025C_1v80_ka1v80", "tt_025C"])
def test_garbled_or_redundant_names_fail(name):
    with pytest.raises(GridrailError):
        parse_corner(name)
