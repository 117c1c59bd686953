import pytest

from measure.noise_shares import SharesError, device, shares

LISTING = """inoise_total = 1.0e-07
onoise_total = 5.0e-06
onoise_total_n.xdut.xcore.xfc.xm1.nsg13_hv_pmos = 3.0e-06
onoise_total_n.xdut.xcore.xfc.xm1.nsg13_hv_pmos_flicker = 1.0e-06
onoise_total_n.xdut.xcore.xfc.xm1.nsg13_hv_pmos_idid = 2.8e-06
onoise_total_n.xdut.xfb.xr4.nr1 = 4.0e-06
onoise_total_n.xdut.xfb.xr4.nr1_body thermal noise = 4.0e-06
onoise_total_r.rref = 0.0
"""


def test_shares_add_device_totals_once():
    result = dict(shares(LISTING))
    assert result["xdut.xfb.xr4"] == pytest.approx(0.64)
    assert result["xdut.xcore.xfc.xm1"] == pytest.approx(0.36)
    assert sum(result.values()) == pytest.approx(1.0)


def test_shares_are_sorted_largest_first_in_either_order():
    swapped = LISTING.replace("= 3.0e-06", "= 4.5e-06").replace("xr4.nr1 = 4.0e-06", "xr4.nr1 = 2.0e-06")
    assert [name for name, _ in shares(LISTING)][:2] == ["xdut.xfb.xr4", "xdut.xcore.xfc.xm1"]
    assert [name for name, _ in shares(swapped)][:2] == ["xdut.xcore.xfc.xm1", "xdut.xfb.xr4"]


def test_device_names():
    assert device("n.xdut.xcore.xfc.xm1.nsg13_hv_pmos") == "xdut.xcore.xfc.xm1"
    assert device("r.rref") == "rref"


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 0\nonoise_total_r.rref = 1e-6\n",
    "onoise_total = 5e-6\n",
    "onoise_total = 5e-6\nonoise_total_r.rref = abc\n",
])
def test_bad_listings_fail(text):
    with pytest.raises(SharesError):
        shares(text)
