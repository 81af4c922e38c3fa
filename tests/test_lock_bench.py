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


def test_whole_deck_solved_again_after_a_failed_transient_operating_point(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, fail_with=["Error: Transient op failed, timestep too small"]):
        decks.append(deck)
        if fail_with:
            (Path(folder) / f"{name}.log").write_text(fail_with.pop())
            raise SimulationError("op")

    monkeypatch.setattr(lock.spice, "run", fake_run)
    lock.run_whole(f"x\n{lock.OPERATING_POINTS[0]}\ny", tmp_path, "probe")
    assert [lock.OPERATING_POINTS[k] in deck for k, deck in enumerate(decks)] == [True, True]
    assert (tmp_path / "probe.op0.log").is_file()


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
