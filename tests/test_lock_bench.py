import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lock  # noqa: E402
from model.spice import SimulationError  # noqa: E402

GUARD = 0.065


def ring(tops, span=1.6):
    """A fake tuning run: each band's curve is linear from top / span at 0.28 vdd to its top at 0.67."""
    calls = []

    def run(band, frac):
        calls.append((band, frac))
        top = tops[band]
        mhz = top / span + (top - top / span) * (frac - 0.28) / (0.67 - 0.28)
        return mhz, 2.0

    return run, calls


# Band 3 tops at 899.4 MHz and band 4 at 827.3, as the extracted ring at tt; bands fall by 8% a band.
TT_TOPS = {band: 899.4 * (827.3 / 899.4) ** (band - 3) for band in range(16)}


def test_search_takes_the_band_of_whole_counts_not_the_old_threshold():
    run, calls = ring(TT_TOPS)
    tuner = lock.Tuner(run)
    result = lock.search_band(tuner, GUARD)
    # 827.3 MHz passed the old 816.25 MHz threshold; in whole counts it reads 132 against 139.
    assert result.band == 3
    assert [band for band, frac in calls if frac == lock.VC_HI] == [8, 4, 2, 3]
    assert calls[-1] == (3, lock.VC_LO)
    assert len(calls) == 5
    assert tuner.cpu == pytest.approx(10.0)


def test_tuner_runs_a_point_once():
    run, calls = ring(TT_TOPS)
    tuner = lock.Tuner(run)
    band = lock.search_band(tuner, GUARD).band
    freqs = [tuner(band, frac) for frac in (lock.VC_LO, lock.VC_MID, lock.VC_HI)]
    assert len(calls) == 6
    assert freqs[2] == pytest.approx(899.4)
    assert freqs[0] == pytest.approx(899.4 / 1.6)


def test_coarse_recount_and_band_zero():
    # Band 8 reads 69 coarse counts (recounted at W = 16: 139 passes); no other band is faster than needed.
    tops = {band: 400.0 for band in range(16)}
    tops[8] = 870.0
    run, calls = ring(tops)
    assert lock.search_band(lock.Tuner(run), GUARD).band == 8
    assert [band for band, frac in calls] == [8, 12, 10, 9, 8]
    # Every count fails, so band 0 is counted at the fine window.
    tops = {band: 860.0 - band for band in range(16)}
    tops[0] = 880.0
    run, calls = ring(tops)
    assert lock.search_band(lock.Tuner(run), GUARD).band == 0
    assert [band for band, frac in calls if frac == lock.VC_HI] == [8, 4, 2, 1, 0]


def test_search_failures_stop_the_bench():
    run, _ = ring(TT_TOPS, span=1.1)  # band 3's bottom at 818 MHz: over the 681.25 MHz limit
    with pytest.raises(SimulationError, match="bottom"):
        lock.search_band(lock.Tuner(run), GUARD)
    run, _ = ring({band: 700.0 for band in range(16)})
    with pytest.raises(SimulationError, match="no_top"):
        lock.search_band(lock.Tuner(run), GUARD)
    run, _ = ring({band: 0.0 for band in range(16)})
    with pytest.raises(SimulationError, match="dead"):
        lock.search_band(lock.Tuner(run), GUARD)
    with pytest.raises(KeyError):
        lock.Tuner(run).curve(0.67)[16]


def test_run_labels_name_the_extracted_ring():
    text = "* The cells of bench lock\n* ring, extracted by Magic\n.subckt ring a b\n.ends\n* bias\n.subckt bias a\n.ends\n"
    assert lock.extracted_cells(text) == ["ring"]
    assert lock.extracted_cells(text.replace("extracted by Magic", "schematic")) == []
    settle, hold = lock.run_labels(["ring"], [])
    assert hold == "ring extracted, the rest schematic"
    assert settle.endswith("schematic; oscillator and divider behavioural")
    assert "extracted" not in settle
    assert lock.run_labels([], lock.LEAVES)[1] == ", ".join(lock.LEAVES) + " behavioural"
    assert lock.run_labels(["ring"], ["div"])[1] == "ring extracted, div behavioural, the rest schematic"


def test_hold_close_from_the_placement_line():
    placement = lock.parse_placement("hold_placement 3.1E-08 9.7E-11 5.1E-08 5.06E-08\n")
    assert lock.hold_close(placement) == pytest.approx(4.96e-8, rel=1e-9)


def test_hold_close_refuses_a_reference_before_the_stop():
    # A reference lag of a whole period puts the source edge before the fb edge where the run stopped.
    placement = lock.parse_placement("hold_placement 4.4969E-08 2.0122E-08 6.4969E-08 4.45191E-08\n")
    with pytest.raises(SimulationError, match="outside its stop"):
        lock.hold_close(placement)


def test_hold_close_refuses_a_wrong_fb_period():
    placement = lock.parse_placement("hold_placement 3.1E-08 9.7E-11 5.3E-08 5.26E-08\n")
    with pytest.raises(SimulationError, match="fb period"):
        lock.hold_close(placement)


OP_TABLE = """time i(vdd) v(xpll.vring) v(xpll.xctrl.sv) v(xpll.xctrl.y)
0 -6.5e-4 0.51 {sv} 0.98
1e-11 -6.6e-4 0.52 0.60 0.98
"""


def test_whole_deck_solved_again_after_a_failed_transient_operating_point(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")

    def fake_run(deck, folder, name, fail_with=["Error: Transient op failed, timestep too small"]):
        decks.append(deck)
        if fail_with:
            (Path(folder) / f"{name}.log").write_text(fail_with.pop())
            raise SimulationError("op")
        (Path(folder) / lock.OP_DATA).write_text(OP_TABLE.format(sv=0.61))

    monkeypatch.setattr(lock.spice, "run", fake_run)
    _, point = lock.run_whole(f"x\n{lock.OPERATING_POINTS[0]}\ny", tmp_path, "probe")
    assert [lock.OPERATING_POINTS[k] in deck for k, deck in enumerate(decks)] == [True, True]
    assert (tmp_path / "probe.op0.log").is_file()
    assert (tmp_path / "probe_op.txt").is_file()
    assert point["supply_ma"] == pytest.approx(0.65)


@pytest.mark.parametrize("sv, node, excursion", [(94.1, "v(xpll.xctrl.sv)", 92300), (-0.68, "v(xpll.xctrl.sv)", 680),
                                                 (0.61, "v(xpll.vring)", -510)])
def test_operating_point_reads_the_first_row_against_the_rails(tmp_path, monkeypatch, sv, node, excursion):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / lock.OP_DATA).write_text(OP_TABLE.format(sv=sv))
    point = lock.operating_point(tmp_path, "hold")
    assert point["node"] == node
    assert point["rail_mv"] == pytest.approx(excursion)


def test_current_source_probes_name_the_inner_nodes_of_the_deck_cells():
    cells = """.subckt other a b
R1 a n1 1k
.ends other
.subckt vco_ctrl vc en ib vring vdd vss
XMV v vc sv vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=6 ; comment sr
XRV1 sv sr vss sky130_fd_pr__res_high_po w=0.35 l=4.75
* XMX q q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMVE sr en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15
Cwire_v v vss 5f
.ends vco_ctrl
"""
    assert lock.current_source_probes(cells) == ["v(xpll.vring)", "v(xpll.xctrl.sr)", "v(xpll.xctrl.sv)",
                                                 "v(xpll.xctrl.v)"]
    with pytest.raises(SimulationError, match="no subcircuit"):
        lock.current_source_probes(".subckt other a b\n.ends other\n")


def failing_run(log_text):
    def run(deck, folder, name):
        (Path(folder) / f"{name}.log").write_text(log_text)
        raise SimulationError("failed")
    return run


@pytest.mark.parametrize("log_text", ["Error: singular matrix", "Error: Transient op failed, timestep too small"])
def test_whole_deck_other_failures_and_a_second_failed_op_stop_the_bench(tmp_path, monkeypatch, log_text):
    monkeypatch.setattr(lock.spice, "run", failing_run(log_text))
    with pytest.raises(SimulationError):
        lock.run_whole(lock.OPERATING_POINTS[0], tmp_path, "hold")
