import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_ctrl  # noqa: E402

NETLIST = """* two blocks
.subckt other a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt vco_ctrl vc en ib vring vdd vss
XMB ib ib sb vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMBE sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* a comment
XMV v vc sv vss
+ sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XMVE sr en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15
XMDV v v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
XMOV vring v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=12
XMOS so s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=12
XMSE so enb vring vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XCY vss y vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
XMSN k s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.35
XMST y k vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XRV sv sr vss sky130_fd_pr__res_high_po w=0.35 l=4.75
.ends vco_ctrl
"""


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


# NETLIST

def test_classify_splits_checked_outputs_and_switches():
    checked, outputs, switches = vco_ctrl.classify(vco_ctrl.subcircuit(NETLIST))
    assert checked == [("xmb", "sky130_fd_pr__nfet_01v8"), ("xmv", "sky130_fd_pr__nfet_01v8_lvt"),
                       ("xmdv", "sky130_fd_pr__pfet_01v8_lvt")]
    assert outputs == [("xmov", "sky130_fd_pr__pfet_01v8_lvt"), ("xmos", "sky130_fd_pr__pfet_01v8_lvt")]
    assert [name for name, _ in switches] == ["xmbe", "xmve", "xmse", "xmsn", "xmst"]
    assert vco_ctrl.vector(checked[1], "vdsat") == "@m.xctrl.xmv.msky130_fd_pr__nfet_01v8_lvt[vdsat]"


def test_missing_subcircuit_or_devices_fail():
    with pytest.raises(ValueError, match="no subcircuit vco_ctrl"):
        vco_ctrl.subcircuit(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no transistor"):
        vco_ctrl.classify(["XR a b vss sky130_fd_pr__res_high_po w=1 l=1"])


# HEADROOM

def test_margins_take_magnitudes_and_the_worst_point():
    devices = [("xma", "nfet"), ("xmb", "pfet")]
    table = {"@m.xctrl.xma.mnfet[vds]": [0.40, 0.30], "@m.xctrl.xma.mnfet[vdsat]": [0.10, 0.20],
             "@m.xctrl.xmb.mpfet[vds]": [-0.50, -0.45], "@m.xctrl.xmb.mpfet[vdsat]": [-0.20, -0.25]}
    found = vco_ctrl.margins(table, devices)
    assert found["xma"] == pytest.approx(0.10)
    assert found["xmb"] == pytest.approx(0.20)
    table["@m.xctrl.xma.mnfet[vds]"] = [0.30, 0.40]
    table["@m.xctrl.xma.mnfet[vdsat]"] = [0.20, 0.10]
    assert vco_ctrl.margins(table, devices)["xma"] == pytest.approx(0.10)


def test_margins_fail_on_a_missing_or_unread_vdsat():
    devices = [("xma", "nfet")]
    with pytest.raises(ValueError, match="vdsat"):
        vco_ctrl.margins({"@m.xctrl.xma.mnfet[vds]": [0.4]}, devices)
    with pytest.raises(ValueError, match="not read"):
        vco_ctrl.margins({"@m.xctrl.xma.mnfet[vds]": [0.4], "@m.xctrl.xma.mnfet[vdsat]": [np.nan]}, devices)


# NOISE

def test_phase_noise_of_a_known_current_noise():
    # 58 pA/rtHz through 6.67e11 Hz/A at 1 MHz
    assert vco_ctrl.phase_noise_dbc(6.67e11, 58e-12, 1e6) == pytest.approx(-91.26, abs=0.02)
    assert vco_ctrl.phase_noise_dbc(6.67e11, 116e-12, 1e6) == pytest.approx(-85.24, abs=0.02)
    assert vco_ctrl.phase_noise_dbc(6.67e11, 58e-12, 1e5) == pytest.approx(-71.26, abs=0.02)
    with pytest.raises(ValueError):
        vco_ctrl.phase_noise_dbc(-6.67e11, 58e-12, 1e6)
    with pytest.raises(ValueError):
        vco_ctrl.phase_noise_dbc(6.67e11, 0.0, 1e6)


def test_density_at_follows_a_power_law_between_points():
    frequency = 10 ** np.arange(3, 7.01, 0.1)
    density = 1e-9 / np.sqrt(frequency)
    assert vco_ctrl.density_at(frequency, density, 3e5) == pytest.approx(1e-9 / np.sqrt(3e5), rel=1e-6)
    with pytest.raises(ValueError, match="outside"):
        vco_ctrl.density_at(frequency, density, 1e8)
    with pytest.raises(ValueError, match="not positive"):
        vco_ctrl.density_at(frequency, -density, 1e5)


# OPERATING POINT

def test_operating_point_interpolates_and_takes_the_local_gain():
    vcs = np.array([0.6, 0.8, 1.0, 1.2])
    currents = -(400e-6 + 1e-3 * (vcs - 0.6))  # the probe reads current into the ring as negative
    mhz = 1e-6 * 6.9e11 * np.abs(currents)
    vrings = 1.0 + 0.5 * (vcs - 0.6)
    points = list(zip(vcs, mhz, currents, vrings))
    for order in (points, points[::-1]):
        vc, current, vring, gain = vco_ctrl.operating_point(order, 500.0)
        assert abs(current) == pytest.approx(500e6 / 6.9e11, rel=1e-9)
        assert vc == pytest.approx(0.6 + (abs(current) - 400e-6) / 1e-3, rel=1e-9)
        assert vring == pytest.approx(1.0 + 0.5 * (vc - 0.6), rel=1e-9)
        assert abs(gain) == pytest.approx(6.9e11, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        vco_ctrl.operating_point(points, 1000.0)


def test_segments_read_each_window(tmp_path):
    t = np.arange(0, vco_ctrl.START_NS + 2 * vco_ctrl.SEGMENT_NS, 0.005) * 1e-9
    second = t >= vco_ctrl.START_NS * 1e-9
    frequency = np.where(second, 900e6, 600e6)
    phase = np.cumsum(frequency) * 0.005e-9
    clk = np.where(np.sin(2 * np.pi * phase) > 0, 1.8, 0.0)
    path = write_wrdata(tmp_path / "run.dat", {"time": t, "v(clk)": clk, "v(vring)": np.where(second, 1.3, 1.2),
                                                "i(Vprobe)": np.where(second, -8e-4, -6e-4)})
    found = vco_ctrl.segments(path, 2, 1.8)
    assert found[0][0] == pytest.approx(600, rel=2e-3)
    assert found[1][0] == pytest.approx(900, rel=2e-3)
    assert found[1][1] == pytest.approx(-8e-4)
    assert found[0][2] == pytest.approx(1.2)
    with pytest.raises(SystemExit, match="edges"):
        vco_ctrl.segments(path, 4, 1.8)
    path.write_text("time v(clk)\n0 0\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        vco_ctrl.segments(path, 1, 1.8)


# BAND TOPS

def held_table(vds_a, vdsat_a, vds_b, vdsat_b, current):
    return {"i(vring)": [current],
            "@m.xctrl.xma.mnfet[vds]": [vds_a], "@m.xctrl.xma.mnfet[vdsat]": [vdsat_a],
            "@m.xctrl.xmb.mpfet[vds]": [vds_b], "@m.xctrl.xmb.mpfet[vdsat]": [vdsat_b]}


def test_worst_margins_name_the_point_of_each_device():
    devices = [("xma", "nfet"), ("xmb", "pfet")]
    cold = held_table(0.40, 0.10, -0.12, -0.20, -1.1e-3)
    hot = held_table(0.20, 0.15, -0.30, -0.18, -0.9e-3)
    for order in ([((-40.0, 11), cold), ((125.0, 3), hot)], [((125.0, 3), hot), ((-40.0, 11), cold)]):
        found, where = vco_ctrl.worst_margins(dict(order), devices)
        assert found["xma"] == pytest.approx(0.05)
        assert where["xma"] == (125.0, 3)
        assert found["xmb"] == pytest.approx(-0.08)
        assert where["xmb"] == (-40.0, 11)
    with pytest.raises(ValueError, match="no band top"):
        vco_ctrl.worst_margins({}, devices)


def test_current_ratios_compare_the_held_and_running_currents():
    tables = {(-40.0, 11): held_table(0.4, 0.1, -0.4, -0.1, -1.0e-3), (125.0, 0): held_table(0.4, 0.1, -0.4, -0.1, -4e-4)}
    heads = {(-40.0, 11): (520.0, -5e-4, 1.49), (125.0, 0): (1100.0, -8e-4, 1.3)}
    ratios = vco_ctrl.current_ratios(tables, heads)
    assert ratios[(-40.0, 11)] == pytest.approx(2.0)
    assert ratios[(125.0, 0)] == pytest.approx(0.5)
    with pytest.raises(ValueError, match="no ring current"):
        vco_ctrl.current_ratios(tables, {**heads, (125.0, 0): (1100.0, 0.0, 1.3)})


def test_check_temperature_wants_exactly_the_end_temperatures():
    log = "Doing analysis at TEMP = -40.000000\nDoing analysis at TEMP = 125.000000\n"
    vco_ctrl.check_temperature("heads", log, -40.0, 125.0)
    with pytest.raises(SystemExit, match="not"):
        vco_ctrl.check_temperature("heads", log, -40.0)
    with pytest.raises(SystemExit, match="not"):
        vco_ctrl.check_temperature("heads", "no analysis", 27.0)


def test_heads_deck_holds_each_band_top_at_its_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = vco_ctrl.heads_deck(1.71, {(125.0, 2): 1.3, (-40.0, 11): 1.49431}, [("xmov", "pfet")], tmp_path)
    lines = deck.splitlines()
    assert f"alter Vvc dc = {0.67 * 1.71:.5f}" in lines
    cold = lines.index("option temp=-40")
    assert lines[cold + 1] == "alter Vring dc = 1.49431"
    assert str(tmp_path / "heads_-40_11.dat") in lines[cold + 3]
    hot = lines.index("option temp=125")
    assert hot > cold and lines[hot + 1] == "alter Vring dc = 1.30000"
    assert "@m.xctrl.xmov.mpfet[vdsat]" in lines[hot + 3]


def test_segments_read_a_slow_band_over_fewer_edges(tmp_path):
    segment, window = vco_ctrl.HEAD_SEGMENT_NS, vco_ctrl.HEAD_WINDOW_NS
    t = np.arange(0, vco_ctrl.START_NS + segment, 0.005) * 1e-9
    clk = np.where(np.sin(2 * np.pi * 250e6 * t) > 0, 1.8, 0.0)
    vring = 1.5 + 0.05 * np.sin(2 * np.pi * 250e6 * t)
    path = write_wrdata(tmp_path / "slow.dat", {"time": t, "v(clk)": clk, "v(vring)": vring,
                                                 "i(Vprobe)": np.full_like(t, -1.1e-3)})
    found = vco_ctrl.segments(path, 2, 1.8, segment, window, vco_ctrl.HEAD_EDGES)
    assert found[1][0] == pytest.approx(250, rel=2e-3)
    assert found[1][2] == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(SystemExit, match="edges"):
        vco_ctrl.segments(path, 2, 1.8)
