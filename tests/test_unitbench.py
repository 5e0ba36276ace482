"""Tests of the unit bench's post script (larvix.unitbench)."""
import pytest

from larvix import sizing, unitbench as ub

FIXTURE = "tests/data/unit_op_tt.txt"
PSP = """ PSP103VA: A simulator independent device loaded with OSDI
     device {a:>21} {b:>21}
      model                   m1                   m2
          l {la:>21} {lb:>21}
        vds              0.538549              0.660952
       vdss              0.246955              0.186067
        vgs              0.549711              0.661162
        vth              0.278649              0.509881
        ids           1.95751e-05           1.95752e-05
         gm           {gma}            0.00019204
"""


def table(la="6e-07", lb="1.3e-07", gma="0.000135306"):
    return PSP.format(a="n.xdut.x1.nsg13_lv_nm", b="n.xdut.x0.nsg13_lv_nm", la=la, lb=lb, gma=gma)


def test_fixture_of_a_signoff_run():
    devs = ub.parse_show(open(FIXTURE).read())
    assert len(devs) == 2          # capacitors, resistors and sources are not PSP devices
    fig = ub.figures(devs, 0.6, 0.13)
    assert fig["cs_margin_v"] == pytest.approx(0.538549 - 0.246955)
    assert fig["sw_margin_v"] == pytest.approx(0.660952 - 0.186067)
    assert fig["unit_sim_ua"] == pytest.approx(19.5751)


def test_device_order_does_not_matter():
    # current source first, then last
    first = ub.figures(ub.parse_show(table()), 0.6, 0.13)
    swapped = table().replace("6e-07", "X").replace("1.3e-07", "6e-07").replace("X", "1.3e-07")
    # In the swapped table the 0.6 um device has the switch's operating point.
    last = ub.figures(ub.parse_show(swapped), 0.6, 0.13)
    assert first["cs_margin_v"] == pytest.approx(0.538549 - 0.246955)
    assert last["cs_margin_v"] == pytest.approx(0.660952 - 0.186067)
    assert last["sw_margin_v"] == pytest.approx(0.538549 - 0.246955)


def test_hand_check_agrees_and_catches_a_factor_of_two():
    fig = ub.figures(ub.parse_show(table()), 0.6, 0.13)
    # square law, I = gm Vov / 2 = 135.306 uS x 0.271062 V / 2 = 18.338 uA
    assert fig["unit_hand_ua"] == pytest.approx(135.306 * (0.549711 - 0.278649) / 2, rel=1e-6)
    assert 0.67 <= fig["hand_ratio"] <= 1.5
    doubled = ub.figures(ub.parse_show(table(gma="0.000270612")), 0.6, 0.13)
    assert not 0.67 <= doubled["hand_ratio"] <= 1.5
    halved = ub.figures(ub.parse_show(table(gma="0.000067653")), 0.6, 0.13)
    assert not 0.67 <= halved["hand_ratio"] <= 1.5


def test_garbled_value_fails():
    with pytest.raises(ub.BenchError, match="unparsed"):
        ub.parse_show(table(gma="0.0001x5"))


def test_missing_row_fails():
    text = "\n".join(line for line in table().splitlines() if "vdss" not in line)
    with pytest.raises(ub.BenchError, match="lacks vdss"):
        ub.parse_show(text)


def test_row_with_too_few_values_fails():
    with pytest.raises(ub.BenchError, match="values for 2 devices"):
        ub.parse_show(table().replace("0.186067", ""))


def test_no_device_or_wrong_lengths_fail():
    with pytest.raises(ub.BenchError, match="expected the unit's 2 devices"):
        ub.figures(ub.parse_show(""), 0.6, 0.13)
    with pytest.raises(ub.BenchError, match="do not match"):
        ub.figures(ub.parse_show(table(la="5e-07")), 0.6, 0.13)
    with pytest.raises(ub.BenchError, match="cannot be told apart"):
        ub.figures(ub.parse_show(table(la="1.3e-07")), 0.13, 0.13)


def test_missing_table_fails(tmp_path, capsys):
    assert ub.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_named_figures(tmp_path, capsys):
    # main tells the devices apart by the lengths of sizing.json
    _, cs_l, _, sw_l = sizing.read_unit()
    (tmp_path / "unit_op.txt").write_text(table(la=f"{cs_l * 1e-6:g}", lb=f"{sw_l * 1e-6:g}"))
    assert ub.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in out]
    assert names == ["cs_margin_v", "sw_margin_v", "cs_vov_v", "cs_gm_over_id",
                     "unit_hand_ua", "unit_sim_ua", "hand_ratio"]
    assert all(float(line.split(" = ")[1]) == float(line.split(" = ")[1]) for line in out)


def test_gm_over_id_of_the_fixture():
    devs = ub.parse_show(open(FIXTURE).read())
    cs, _ = ub.classify(devs, 0.6, 0.13)
    assert ub.figures(devs, 0.6, 0.13)["cs_gm_over_id"] == pytest.approx(cs["gm"] / cs["ids"])


def test_a_length_one_grid_step_off_fails_and_the_drawn_one_passes():
    # the layout grid is 5 nm
    assert ub.figures(ub.parse_show(table(la="6e-07")), 0.6, 0.13)["unit_sim_ua"] > 0
    for off in ("6.05e-07", "5.95e-07"):
        with pytest.raises(ub.BenchError, match="do not match"):
            ub.figures(ub.parse_show(table(la=off)), 0.6, 0.13)
