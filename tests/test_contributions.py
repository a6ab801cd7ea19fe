import math

import pytest

from rapid_reset import contributions

# a shortened listing in the form ngspice's print all writes for the noise2 plot
LISTING = """\
inoise_total = 1.0e-06
inoise_total_n.xdut.xm1.nsg13_hv_pmos = 4.0e-07
onoise_total = 1.0e-05
onoise_total_n.xdut.xm1.nsg13_hv_pmos = 6.0e-06
onoise_total_n.xdut.xm1.nsg13_hv_pmos_flicker = 0.0e+00
onoise_total_n.xdut.xm1.nsg13_hv_pmos_flicker = 3.0e-06
onoise_total_n.xdut.xm1.nsg13_hv_pmos_idid = 5.0e-06
onoise_total_n.xdut.xm2.nsg13_hv_pmos = 8.0e-06
onoise_total_n.xdut.xmkd.nsg13_hv_nmos = 3.0e-06
onoise_total_n.xdut.xrz.nr1 = 1.0e-06
onoise_total_n.xdut.xrz.nr1_body thermal noise = 9.0e-07
onoise_total_r.xdut.xcf1.r1 = 1.0e-09
onoise_total_r.xdut.xcf1.r1_thermal = 1.0e-09
"""


def write(tmp_path, text, name="contributions.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_groups_add_whole_devices_in_quadrature(tmp_path):
    values = contributions.read_listing(write(tmp_path, LISTING))
    result = contributions.shares(values, enc_e=200.0)
    scale = 200.0 / 1.0e-5
    assert result["pair"] == pytest.approx(scale * 1.0e-5)
    assert result["krummenacher"] == pytest.approx(scale * 3.0e-6)
    assert result["second_stage"] == pytest.approx(scale * 1.0e-6)
    assert result["feedback"] == pytest.approx(scale * 1.0e-9)
    assert result["load"] == 0


def test_sources_of_a_device_are_not_counted_again(tmp_path):
    values = contributions.read_listing(write(tmp_path, LISTING))
    wholes = contributions.devices(values)
    assert set(wholes) == {
        "onoise_total_n.xdut.xm1.nsg13_hv_pmos",
        "onoise_total_n.xdut.xm2.nsg13_hv_pmos",
        "onoise_total_n.xdut.xmkd.nsg13_hv_nmos",
        "onoise_total_n.xdut.xrz.nr1",
        "onoise_total_r.xdut.xcf1.r1",
    }


def test_device_outside_every_group_fails(tmp_path):
    text = LISTING + "onoise_total_n.xdut.xq9.nsg13_hv_nmos = 1.0e-06\n"
    values = contributions.read_listing(write(tmp_path, text))
    with pytest.raises(ValueError, match="no group for onoise_total_n.xdut.xq9"):
        contributions.shares(values, enc_e=200.0)


def test_other_instance_fails(tmp_path):
    values = contributions.read_listing(write(tmp_path, LISTING.replace("xdut", "x1")))
    with pytest.raises(ValueError, match="no group"):
        contributions.shares(values, enc_e=200.0)


@pytest.mark.parametrize("text, message", [
    ("", "no onoise_total"),
    (LISTING.replace("onoise_total = 1.0e-05\n", ""), "no onoise_total"),
    (LISTING.replace("onoise_total = 1.0e-05", "onoise_total = 0"), "onoise_total is zero"),
    (LISTING + "garbled\n", "not a line"),
    (LISTING + "onoise_total_n.xdut.xm5.nsg13_hv_nmos = x\n", "is not a number"),
    (LISTING + "onoise_total_n.xdut.xm5.nsg13_hv_nmos = nan\n", "not a finite noise"),
    (LISTING + "onoise_total_n.xdut.xm5.nsg13_hv_nmos = -1e-6\n", "not a finite noise"),
])
def test_bad_listing_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        contributions.read_listing(write(tmp_path, text))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        contributions.read_listing(tmp_path / "absent.txt")


def test_command_line(tmp_path, capsys):
    listing = write(tmp_path, LISTING)
    figures = write(tmp_path, "gain_v_per_c = 1e12\nenc_e = 2.0e+02\n", "figures.txt")
    assert contributions.main([str(listing), str(figures)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pair_e"]) == pytest.approx(200.0, abs=0.05)
    total = math.sqrt(200.0**2 + 60.0**2 + 20.0**2 + 0.02**2)
    assert float(printed["total_e"]) == pytest.approx(total, abs=0.05)


def test_command_line_without_enc_fails(tmp_path, capsys):
    listing = write(tmp_path, LISTING)
    figures = write(tmp_path, "gain_v_per_c = 1e12\n", "figures.txt")
    assert contributions.main([str(listing), str(figures)]) == 2
    assert "no enc_e" in capsys.readouterr().err
