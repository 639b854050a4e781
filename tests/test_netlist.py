import pytest

from suilo import netlist
from suilo.netlist import devices, mismatch_sample

CELLS = """
.subckt pair a b tail vcc gnd
XQ1 vcc a tail gnd npn13G2 Nx=1
XQ2 out b tail gnd npn13G2v Nx=4 El=2.5
.ends
.subckt top in_p in_n vcc gnd
x1 in_p in_n mid vcc gnd pair
XM1 mid bias gnd gnd sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XR1 vcc mid rppd w=0.5e-6 l=2e-6 b=0 m=1
.ends
"""


def test_devices_resolve_ports_and_inner_nets():
    found = devices(CELLS, "xlane p n supply 0 top")
    assert found["xlane.x1.xq1"] == ("npn13g2", {"c": "supply", "b": "p", "e": "xlane.mid", "s": "0"})
    assert found["xlane.x1.xq2"][1]["c"] == "xlane.x1.out"
    assert "xlane.xr1" not in found
    assert found["xlane.xm1"] == ("sg13_lv_nmos", {"d": "xlane.mid", "g": "xlane.bias", "s": "0", "b": "0"})


def test_devices_resolve_hv_mos():
    hv = CELLS.replace("XR1 vcc mid rppd w=0.5e-6 l=2e-6 b=0 m=1", "XM2 mid vcc cas gnd sg13_hv_nmos w=10u l=0.6u ng=1 m=2\nXM3 cas vcc vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 m=1")
    found = devices(hv, "xlane p n supply 0 top")
    assert found["xlane.xm2"] == ("sg13_hv_nmos", {"d": "xlane.mid", "g": "supply", "s": "xlane.cas", "b": "0"})
    assert found["xlane.xm3"] == ("sg13_hv_pmos", {"d": "xlane.cas", "g": "supply", "s": "supply", "b": "supply"})


def test_devices_refuse_a_port_count_mismatch():
    with pytest.raises(ValueError):
        devices(CELLS, "xlane p n supply top")


def test_devices_refuse_an_unknown_cell():
    with pytest.raises(ValueError):
        devices(CELLS, "xlane p n supply 0 nokit_top")


def test_devices_refuse_an_unhandled_device_line():
    plain = CELLS.replace("XR1 vcc mid rppd w=0.5e-6 l=2e-6 b=0 m=1", "Q9 vcc mid gnd npn13G2")
    with pytest.raises(ValueError, match="q9"):
        devices(plain, "xlane p n supply 0 top")
    plain = CELLS.replace("XR1 vcc mid rppd w=0.5e-6 l=2e-6 b=0 m=1", "M9 mid bias gnd gnd nmos")
    with pytest.raises(ValueError, match="m9"):
        devices(plain, "xlane p n supply 0 top")


def test_devices_pass_over_plain_passives_and_sources():
    plain = CELLS.replace("XR1 vcc mid rppd w=0.5e-6 l=2e-6 b=0 m=1", "R9 vcc mid 1k\nC9 mid gnd 1p\nV9 mid sense 0")
    assert set(devices(plain, "xlane p n supply 0 top")) == {"xlane.x1.xq1", "xlane.x1.xq2", "xlane.xm1"}


def test_devices_do_not_enter_an_opaque_cell():
    stand_in = CELLS.replace("XQ1 vcc a tail gnd npn13G2 Nx=1", "B1 tail 0 i = v(a) - v(b)")
    found = devices(stand_in, "xlane p n supply 0 top", opaque={"pair"})
    assert set(found) == {"xlane.xm1"}


def test_header_params_read_and_refuse(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 25\n.PARAM vdd=1.14\n.param vcc = 2.375\n")
    assert netlist.header_params(header, ("vcc", "vdd")) == {"vcc": 2.375, "vdd": 1.14}
    with pytest.raises(ValueError):
        netlist.header_params(header, ("vdd", "vanode"))


def test_mismatch_sample_from_the_model_sections(tmp_path):
    corner = tmp_path / "corner.spice"
    corner.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerHBT.lib hbt_typ\n.temp 25\n")
    sample = tmp_path / "sample.spice"
    sample.write_text("* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerHBT.lib hbt_typ_mismatch\n")
    assert not mismatch_sample(corner)
    assert mismatch_sample(sample)
    empty = tmp_path / "empty.spice"
    empty.write_text("* tt\n.temp 25\n")
    with pytest.raises(ValueError):
        mismatch_sample(empty)
