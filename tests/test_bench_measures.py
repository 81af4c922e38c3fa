import sys
from pathlib import Path

import numpy as np
import pytest

from model import bandplan

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_feed  # noqa: E402
import cp  # noqa: E402
import cp_ramp_figures  # noqa: E402
import div  # noqa: E402
import lock  # noqa: E402
import outbuf_runts  # noqa: E402
import vco  # noqa: E402
from model.measure import average_power, read_wrdata  # noqa: E402
from model.spice import SimulationError  # noqa: E402

VDD = 1.8


def trapezoids(t, rises, width, edge, low=0.0, high=VDD):
    """Pulses whose 50% rise is at each of rises and whose 50% width is width."""
    corners, levels = [t[0]], [low]
    for rise in rises:
        corners += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        levels += [low, high, high, low]
    corners.append(t[-1])
    levels.append(low)
    return np.interp(t, corners, levels)


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


# SHARED MEASURES

def test_average_power_keeps_the_sign_of_a_reversing_current():
    t = np.linspace(0, 100e-9, 10001)
    i = -1e-3 + 1.5e-3 * np.sin(2 * np.pi * 100e6 * t)  # flows back into the supply part of each cycle
    assert average_power(t, i, 1.8, 20e-9, 70e-9) == pytest.approx(1.8e-3, rel=1e-4)
    assert average_power(t, -i, 1.8, 20e-9, 70e-9) == pytest.approx(1.8e-3, rel=1e-4)


def test_read_wrdata_table_with_a_falling_scale(tmp_path):
    path = write_wrdata(tmp_path / "table.txt", {"a": [3.0, 1.0, 2.0], "b": [4.0, 5.0, 6.0]})
    assert list(read_wrdata(path, increasing=False)["a"]) == [3.0, 1.0, 2.0]
    with pytest.raises(ValueError, match="a not increasing"):
        read_wrdata(path)


# OUTPUT BUFFER RUNTS

PERIOD = outbuf_runts.PERIOD
T_RUNT = np.arange(0, 20e-9, 2e-12)
CLOCK = 1e-9 + PERIOD * np.arange(15)


def clock_with(skip=()):
    rises = [r for k, r in enumerate(CLOCK) if k not in skip]
    return trapezoids(T_RUNT, rises, PERIOD / 2, 50e-12)


def test_clean_clock_has_no_runt():
    assert outbuf_runts.runt_count(T_RUNT, clock_with(), VDD) == 0


@pytest.mark.parametrize("peak, width, expected", [
    (0.95, 0.45, 0),  # full swing, wide enough
    (0.95, 0.35, 1),  # full swing, too narrow
    (0.6, 0.2, 1),  # misses 90% and narrow, counted once
    (0.3, 0.2, 1),  # stays under half the swing
])
def test_runt_high_pulse(peak, width, expected):
    out = trapezoids(T_RUNT, CLOCK[:4], PERIOD / 2, 50e-12)
    out = np.maximum(out, trapezoids(T_RUNT, [12e-9], width * PERIOD, 50e-12, high=peak * VDD))
    assert outbuf_runts.runt_count(T_RUNT, out, VDD) == expected


@pytest.mark.parametrize("dip, width, expected", [
    (0.05, 0.45, 0),
    (0.05, 0.35, 1),
    (0.4, 0.2, 1),
    (0.7, 0.2, 1),
])
def test_runt_low_pulse(dip, width, expected):
    high = VDD - trapezoids(T_RUNT, [5e-9], width * PERIOD, 50e-12, high=(1 - dip) * VDD)
    assert outbuf_runts.runt_count(T_RUNT, high, VDD) == expected


def test_runts_are_counted_one_by_one():
    out = trapezoids(T_RUNT, CLOCK[:4], PERIOD / 2, 50e-12)
    for rise in [8e-9, 11e-9, 14e-9]:
        out = np.maximum(out, trapezoids(T_RUNT, [rise], 0.2 * PERIOD, 50e-12, high=0.6 * VDD))
    assert outbuf_runts.runt_count(T_RUNT, out, VDD) == 3


def test_stop_count():
    out = clock_with(skip={3, 4, 9, 10, 11})
    assert outbuf_runts.stop_count(T_RUNT, out, VDD, after=0) == 2
    assert outbuf_runts.stop_count(T_RUNT, out, VDD, after=10e-9) == 1
    assert outbuf_runts.stop_count(T_RUNT, clock_with(), VDD, after=0) == 0


def gated_output(stuck_window=None):
    """23 windows with en low for three periods, output gated by en."""
    t = np.arange(0, 205e-9, 5e-12)
    start = outbuf_runts.GLITCH_START
    en_falls = start + 6 * PERIOD * np.arange(23)
    en = VDD - trapezoids(t, en_falls, 3 * PERIOD, 20e-12)
    rises = 0.2e-9 + PERIOD * np.arange(int(t[-1] / PERIOD) - 1)
    window = np.searchsorted(en_falls, rises) - 1
    gated = (window >= 0) & (rises - en_falls[np.maximum(window, 0)] < 3 * PERIOD)
    if stuck_window is not None:
        gated &= window != stuck_window
    out = trapezoids(t, rises[~gated], PERIOD / 2, 50e-12)
    return {"time": t, "v(out)": out, "v(en)": en}


def test_outbuf_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_wrdata(tmp_path / "outbuf_wave.txt", gated_output())
    assert outbuf_runts.main() == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["outbuf_stops = 23", "outbuf_runts = 0"]

    write_wrdata(tmp_path / "outbuf_wave.txt", gated_output(stuck_window=7))
    assert outbuf_runts.main() == 1


def test_outbuf_main_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="no such file"):
        outbuf_runts.main()
    wave = gated_output()
    del wave["v(en)"]
    write_wrdata(tmp_path / "outbuf_wave.txt", wave)
    with pytest.raises(KeyError):
        outbuf_runts.main()


# BIAS FEED

def test_bias_loads_every_output_but_the_used():
    lines = bias_feed.bias_with_loads("x", used=("cp", "ota")).splitlines()
    assert lines[0] == "xbias_x vdd ib_cp_x ib_ota_x ib_ramp_x ib_vco_x vdd 0 bias"
    assert [line.split()[:3] for line in lines[1::2]] == [["Vmramp_x", "ib_ramp_x", "dramp_x"],
                                                          ["Vmvco_x", "ib_vco_x", "dvco_x"]]
    assert [line.split()[:4] for line in lines[2::2]] == [["XLramp_x", "dramp_x", "dramp_x", "0"],
                                                          ["XLvco_x", "dvco_x", "dvco_x", "0"]]


def test_bias_enable_and_all_loads():
    lines = bias_feed.bias_with_loads("s", "bias_en").splitlines()
    assert lines[0].split()[1] == "bias_en"
    assert len(lines) == 9


def test_bias_rejects_an_unknown_output():
    with pytest.raises(ValueError, match="vc"):
        bias_feed.bias_with_loads("x", used=("cp", "vc"))


# CHARGE PUMP SWEEP

def pump_sweep(i_full=20e-6, ratio=4.0, scale=4.0, mismatch=(0.01, 0.0), ib=12e-6, supply=150e-6):
    """Ammeter readings of the pump bench, flat over the sweep; mismatch is (up - dn) / mean by mode."""
    vout = np.linspace(cp.LOW, cp.HIGH, cp.POINTS + 1) * VDD
    flat = np.ones_like(vout)
    wave = {"v(out)": vout, "i(Vpow)": -supply * flat, "i(Vmb_idle)": ib * flat}
    for mode, integral, share in (("f", i_full, mismatch[0]), ("l", i_full / scale, mismatch[1])):
        up, dn = integral * (1 + share / 2), integral * (1 - share / 2)
        wave[f"i(Vmi_up{mode})"] = -up * flat
        wave[f"i(Vmi_dn{mode})"] = dn * flat
        wave[f"i(Vmc_up{mode})"] = -ratio * integral * flat
        wave[f"i(Vmc_dn{mode})"] = ratio * integral * flat
    return wave


def test_pump_figures_of_a_known_sweep():
    values, notes = cp.figures(pump_sweep(), VDD)
    assert values["cp_ii_ua"] == pytest.approx(20.0, rel=1e-9)
    assert values["cp_ip_ua"] == pytest.approx(80.0, rel=1e-9)
    assert values["cp_ratio"] == pytest.approx(4.0, rel=1e-9)
    assert values["cp_scale_lo"] == pytest.approx(4.0, rel=1e-9)
    assert values["cp_mismatch_pct"] == pytest.approx(1.0, rel=1e-9)
    assert values["cp_ib_ua"] == pytest.approx(12.0, rel=1e-9)
    # the supply's 150 uA and the bias current into the pump
    assert values["cp_power_mw"] == pytest.approx(162e-6 * VDD * 1e3, rel=1e-9)
    assert len(notes) == 2


@pytest.mark.parametrize("mismatch", [(0.03, -0.01), (-0.01, 0.03), (0.01, -0.03)])
def test_pump_mismatch_is_the_worst_mode(mismatch):
    values, _ = cp.figures(pump_sweep(mismatch=mismatch), VDD)
    assert values["cp_mismatch_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda wave: wave.pop("i(Vmb_idle)"), "Vmb_idle"),
    (lambda wave: wave.update({"i(Vmb_idle)": -wave["i(Vmb_idle)"]}), "no bias current"),
    (lambda wave: wave.update({"i(Vmi_upf)": -wave["i(Vmi_upf)"]}), "wrong sign"),
    (lambda wave: wave.update({name: column[:20] for name, column in wave.items()}), "span"),
])
def test_pump_figures_reject_bad_sweeps(change, message):
    wave = pump_sweep()
    change(wave)
    with pytest.raises(SimulationError, match=message):
        cp.figures(wave, VDD)


# RAMP PUMP CODE SWEEP

LSB = 50e-9
CODES = np.arange(256)


def ramp(steps=None, offset=3e-9):
    steps = np.full(255, LSB) if steps is None else steps
    return offset + np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("big, small", [(0.7, -0.35), (-0.7, 0.35)])
def test_code_figures_dnl_both_signs(big, small):
    steps = np.full(255, LSB)
    steps[127] += big * LSB
    steps[[20, 21]] += small * LSB
    lsb, dnl, falls = cp_ramp_figures.code_figures(ramp(steps))
    assert lsb == pytest.approx(LSB, rel=1e-9, abs=0)
    assert dnl == pytest.approx(0.7, rel=1e-9)
    assert falls == 0


def test_code_figures_falling_steps():
    steps = np.full(255, LSB)
    steps[[30, 127]] = -0.5 * LSB
    lsb, dnl, falls = cp_ramp_figures.code_figures(ramp(steps))
    assert lsb == pytest.approx((253 * LSB - LSB) / 255, rel=1e-9, abs=0)
    assert dnl == pytest.approx(0.5 * LSB / lsb + 1, rel=1e-9)
    assert falls == 2


@pytest.mark.parametrize("current", [
    ramp()[:255],  # a code missing
    ramp()[:128],  # the old 7-bit sweep
    np.where(CODES == 128, np.nan, ramp()),
    ramp()[::-1],  # full scale below zero code
])
def test_code_figures_rejects_bad_curves(current):
    with pytest.raises(ValueError):
        cp_ramp_figures.code_figures(current)


def full_codes(up, down):
    data = {}
    for level, u, d in zip(cp_ramp_figures.LEVELS, up, down):
        data[f"up_{level}"] = ramp() * u / ramp()[-1]
        data[f"dn_{level}"] = ramp() * d / ramp()[-1]
    return data


@pytest.mark.parametrize("up, down", [
    ([50e-9, 50e-9, 50e-9], [49e-9, 50e-9, 51e-9]),
    ([49e-9, 50e-9, 51e-9], [50e-9, 50e-9, 50e-9]),
    ([51e-9, 50e-9, 49e-9], [50e-9, 50e-9, 50e-9]),
])
def test_updown_pct_worst_level(up, down):
    assert cp_ramp_figures.updown_pct(full_codes(up, down)) == pytest.approx(100 / 49.5, rel=1e-9)


def test_updown_pct_rejects_garbled_current():
    with pytest.raises(ValueError):
        cp_ramp_figures.updown_pct(full_codes([50e-9, np.nan, 50e-9], [50e-9] * 3))
    with pytest.raises(KeyError):
        cp_ramp_figures.updown_pct({"up_lo": ramp()})


def write_codes(path, data, codes=CODES):
    # the deck's file leads with the dc sweep scale, then the decoded code
    columns = {"v-sweep": CODES, "code": codes, **data}
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


@pytest.mark.parametrize("bad_curve", ["up_lo", "dn_hi"])
def test_cp_ramp_main(tmp_path, monkeypatch, capsys, bad_curve):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    data = full_codes([LSB * 255] * 3, [LSB * 255] * 3)
    steps = np.full(255, LSB)
    steps[127], steps[128] = -0.25 * LSB, 2.25 * LSB
    data[bad_curve] = ramp(steps)
    write_codes(tmp_path / "cp_ramp_codes.txt", data)
    assert cp_ramp_figures.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["cp_ramp_dnl_lsb"]) == pytest.approx(1.25, abs=1e-4)
    assert figures["cp_ramp_nonmono"] == "1"


def test_cp_ramp_main_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "cp_ramp_codes.txt"
    with pytest.raises(ValueError, match="no such file"):
        cp_ramp_figures.main()
    data = full_codes([LSB * 255] * 3, [LSB * 255] * 3)
    del data["dn_mid"]
    write_codes(path, data)
    assert cp_ramp_figures.main() == 1
    data = full_codes([LSB * 255] * 3, [LSB * 255] * 3)
    write_codes(path, data, codes=np.where(CODES == 200, 201, CODES))
    assert cp_ramp_figures.main() == 1
    path.write_text("v-sweep code up_lo\n0 0 1e-9\n1 1\n")
    with pytest.raises(ValueError, match="ragged"):
        cp_ramp_figures.main()



# OSCILLATOR

def oscillator_run(path, mhz=800.0, duty=0.4, clock=True, buffer=True):
    period = 1e-6 / mhz
    t = np.arange(0, 50e-9, 5e-12)
    rises = 0.3e-9 + period * np.arange(int(49e-9 / period))
    columns = {"time": t, "v(clk)": trapezoids(t, rises, duty * period, 30e-12) if clock else 0 * t,
               "i(Vdd_osc)": -1e-3 + 1.5e-3 * np.sin(2 * np.pi * mhz * 1e6 * t)}
    if buffer:
        columns["i(Vdd_buf)"] = np.full_like(t, -0.2e-3)
    return write_wrdata(path, columns)


@pytest.mark.parametrize("mhz, duty", [(800.0, 0.4), (400.0, 0.6)])
def test_analyse_known_clock(tmp_path, mhz, duty):
    point = vco.analyse(oscillator_run(tmp_path / "run.dat", mhz, duty), VDD)
    assert point["mhz"] == pytest.approx(mhz, rel=1e-6)
    assert point["duty_pct"] == pytest.approx(100 * duty, abs=0.01)
    assert point["osc_mw"] == pytest.approx(1.8, rel=1e-3)
    assert point["buf_mw"] == pytest.approx(0.36, rel=1e-6)


def test_analyse_bad_runs(tmp_path):
    with pytest.raises(SystemExit, match="did not oscillate"):
        vco.analyse(oscillator_run(tmp_path / "flat.dat", clock=False), VDD)
    with pytest.raises(KeyError):
        vco.analyse(oscillator_run(tmp_path / "nobuf.dat", buffer=False), VDD)
    with pytest.raises(ValueError, match="no such file"):
        vco.analyse(tmp_path / "missing.dat", VDD)


def test_vc_for():
    frequencies, vcs = [400.0, 600.0, 700.0], [0.5, 0.8, 1.2]
    assert vco.vc_for(frequencies, vcs, 500.0) == pytest.approx((0.65, 2000 / 3), rel=1e-12)
    assert vco.vc_for(frequencies, vcs, 650.0) == pytest.approx((1.0, 250.0), rel=1e-12)
    assert vco.vc_for(frequencies, vcs, 750.0) == (None, None)
    assert vco.vc_for(frequencies, vcs, 350.0) == (None, None)
    assert vco.vc_for(frequencies[::-1], vcs, 500.0) == (None, None)


CURVES_A = {0: [600.0, 800.0, 1000.0], 1: [450.0, 600.0, 760.0], 2: [350.0, 450.0, 560.0]}
CURVES_B = {0: [800.0, 1000.0, 1250.0], 1: [500.0, 650.0, 800.0], 2: [450.0, 600.0, 750.0]}


@pytest.mark.parametrize("curves, expected", [
    (CURVES_A, {"fmin_mhz": 350, "fmax_mhz": 1000, "pair_margin_mhz": 50, "span_min": 1.6,
                "bank_ratio": 1000 / 350, "step_max": 760 / 560}),
    (CURVES_B, {"fmin_mhz": 450, "fmax_mhz": 1250, "span_min": 1.5625, "bank_ratio": 1250 / 450,
                "step_max": 1.6}),
])
def test_band_plan(curves, expected):
    figures = vco.band_plan(curves, VDD)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-12), name
    assert figures["span_b01"] == pytest.approx(curves[1][2] / curves[1][0], rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ({1: [450.0, 440.0, 760.0]}, "does not rise"),
    ({2: [350.0, 620.0, 700.0]}, "not slower"),
    ({1: [450.0, 600.0]}, "at least two control points"),
])
def test_band_plan_rejects_bad_curves(change, message):
    with pytest.raises((SystemExit, ValueError), match=message):
        vco.band_plan({**CURVES_A, **change}, VDD)


# DIVIDER

def test_cycle_counts():
    period = 0.8
    moduli = [16, 7, 18, 9]
    fb = 100.0 + period * np.concatenate(([0], np.cumsum(moduli)))
    fb = np.concatenate(([100.0 - 16 * period], fb))  # edge before the start is dropped
    assert div.cycle_counts(fb, 100.0, period, 4) == moduli
    assert div.cycle_counts(fb + 0.1 * period * np.sin(np.arange(len(fb))), 100.0, period, 4) == moduli
    assert div.cycle_counts(fb, 100.0, period, 5) == moduli + [0]


def test_cycle_counts_off_grid_and_missing():
    period = 1.0
    assert div.cycle_counts([10.0, 26.0, 33.5, 51.5], 10.0, period, 3) == [16, -1, 18]
    assert div.cycle_counts([], 10.0, period, 2) == [0, 0]


def test_tap_ratio():
    period = 0.8
    tap = 50.0 + 4 * period * np.arange(20)
    outside = np.array([10.0, 20.0, 200.0])
    assert div.tap_ratio(np.concatenate((outside, tap)), 40.0, 120.0, period) == pytest.approx(4.0, rel=1e-12)
    assert div.tap_ratio(tap[::2], 40.0, 120.0, period) == pytest.approx(8.0, rel=1e-12)
    with pytest.raises(SimulationError):
        div.tap_ratio(tap, 40.0, 70.0, period)


# CLOSED LOOP

def test_control_for_target():
    volts = np.array([lock.VC_LO, lock.VC_MID, lock.VC_HI]) * VDD
    freqs = 300 + 400 * volts + 50 * volts ** 2
    expected = (-400 + np.sqrt(400 ** 2 + 4 * 50 * 500)) / 100
    assert lock.control_for_target(list(freqs), VDD) == pytest.approx(expected, rel=1e-9)
    falling = 1300 - 400 * volts
    assert lock.control_for_target(list(falling), VDD) == pytest.approx(1.25, rel=1e-9)
    with pytest.raises(SimulationError):
        lock.control_for_target([500.0, 550.0, 600.0], VDD)


T_CLOSE = 150e-9
LAST_OFFSETS = np.array([3, -1, 3, -1, 3, -1, 3, -1, 2, 0]) * 1e-12  # mean 1 ps, spread 4 ps


def loop_run(first_offset, cycles=20, out_mhz=800.0, t_close=T_CLOSE, clk_skips=()):
    ref = t_close - 145e-9 + 20e-9 * np.arange(8 + cycles)  # the last cycles edges after t_close
    t = np.arange(0, ref[-1] + 15e-9, 10e-12)
    settling = first_offset * 0.5 ** np.arange(max(cycles - 10, 0))
    offsets = np.concatenate((np.zeros(8), np.concatenate((settling, LAST_OFFSETS))[-cycles:]))
    fb = ref + offsets
    # sixteen output edges in every fb period, less the skipped ones
    out = [edge + 0.3e-9 + k * (after - edge) / 16 for edge, after in zip(fb, fb[1:]) for k in range(16)]
    out = np.delete(np.array(out), list(clk_skips))
    return {"time": t, "v(ref)": trapezoids(t, ref, 10e-9, 100e-12),
            "v(fb)": trapezoids(t, fb, 10e-9, 100e-12),
            "v(clk_out)": trapezoids(t, out, 0.5e-6 / out_mhz, 50e-12),
            "i(vdd)": -1.2e-3 + 2e-3 * np.sin(2 * np.pi * 800e6 * t)}


@pytest.mark.parametrize("first_offset", [1.5e-9, -0.8e-9])
def test_loop_figures(first_offset):
    figures, ref_edges, offsets = lock.loop_figures(loop_run(first_offset), VDD, T_CLOSE)
    assert len(ref_edges) == len(offsets) == 20
    assert figures["start_phase_ps"] == pytest.approx(first_offset * 1e12, abs=1e-3)
    assert figures["drift_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["offset_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(1.0, abs=1e-3)


def test_loop_figures_bad_runs():
    with pytest.raises(SimulationError, match="11 needed"):
        lock.loop_figures(loop_run(1.5e-9, cycles=9), VDD, T_CLOSE)
    data = loop_run(1.5e-9)
    data["v(fb)"][data["time"] > 300e-9] = 0.0
    with pytest.raises(SimulationError, match="no feedback edge"):
        lock.loop_figures(data, VDD, T_CLOSE)
    del data["v(fb)"]
    with pytest.raises(KeyError):
        lock.loop_figures(data, VDD, T_CLOSE)


def test_count_errors():
    fb = 20e-9 * np.arange(5)
    clk = np.concatenate([edge + 1e-9 * np.arange(16) for edge in fb[:-1]])
    assert lock.count_errors(clk, fb, 16)[0] == 0
    short = np.delete(clk, [20])
    errors, counts = lock.count_errors(short, fb, 16)
    assert errors == 1 and list(counts) == [16, 15, 16, 16]
    long = np.sort(np.append(clk, [61.5e-9, 70.5e-9]))
    errors, counts = lock.count_errors(long, fb, 16)
    assert errors == 1 and list(counts) == [16, 16, 16, 18]
    assert lock.count_errors(clk, fb, 15)[0] == 4
    with pytest.raises(ValueError):
        lock.count_errors(clk, fb[:1], 16)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual(sign):
    static = 20e-12
    offsets = static + sign * np.array([300, 150, 60, 10, -60, -30]) * 1e-12
    assert lock.residual(offsets, static) == pytest.approx(0.2, rel=1e-9)
    assert lock.residual(offsets, static, cycles=1) == pytest.approx(0.5, rel=1e-9)
    growing = static + sign * np.array([300, 400, 500, 600, 700]) * 1e-12
    assert lock.residual(growing, static) == pytest.approx(700 / 300, rel=1e-9)
    with pytest.raises(ValueError):
        lock.residual(offsets[:4], static)
    with pytest.raises(ValueError):
        lock.residual(np.full(6, static), static)


def test_hold_figures():
    data = loop_run(300e-12, cycles=16, t_close=lock.T_CLOSE)
    figures, ref_edges, offsets = lock.hold_figures(data, VDD, 1e-12, lock.T_CLOSE)
    assert len(ref_edges) == 16
    assert figures["hold_start_ps"] == pytest.approx(299.0, abs=1e-3)
    assert figures["hold_residual"] == pytest.approx((18.75 - 1) / 299, rel=1e-6)
    assert figures["hold_count_errors"] == 0
    assert figures["hold_drift_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(2.16, rel=1e-3)
    assert figures["f_out_mhz"] == pytest.approx(800.0, rel=1e-3)
    skipped = loop_run(300e-12, cycles=16, t_close=lock.T_CLOSE, clk_skips=[200])
    assert lock.hold_figures(skipped, VDD, 1e-12, lock.T_CLOSE)[0]["hold_count_errors"] == 1
    data["v(clk_out)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="no output clock"):
        lock.hold_figures(data, VDD, 1e-12, lock.T_CLOSE)


def test_probe_frequency():
    t = np.arange(0, 130e-9, 5e-12)
    clock = trapezoids(t, 0.2e-9 + np.arange(0, 130e-9 - 1e-9, 1 / 812.5e6), 0.6e-9, 50e-12)
    data = {"time": t, "v(clk_out)": clock}
    assert lock.probe_frequency(data, VDD, 70e-9) == pytest.approx(812.5, rel=1e-6)
    with pytest.raises(SimulationError, match="20 needed"):
        lock.probe_frequency(data, VDD, 110e-9)


def test_parse_placement():
    log = "Note: stop\nhold_placement 5.67E-08 4.5E-11 8.67E-08 8.63E-08\ndone\n"
    assert lock.parse_placement(log) == [5.67e-8, 4.5e-11, 8.67e-8, 8.63e-8]
    for bad in ("", log + log, "hold_placement 5.67E-08 4.5E-11 8.67E-08\n",
                "hold_placement 5.67E-08 4.5E-11 nan?? 8.63E-08\n"):
        with pytest.raises(SimulationError):
            lock.parse_placement(bad)


def test_tuning_fit_matches_the_points():
    volts = np.array([lock.VC_LO, lock.VC_MID, lock.VC_HI]) * VDD
    freqs = 300 + 400 * volts + 50 * volts ** 2
    assert lock.tuning_fit(list(freqs), VDD) == pytest.approx([50, 400, 300], rel=1e-9)


def test_tuning_table_round_trip(tmp_path):
    vcs = [0.504, 0.846, 1.206]
    curves = {band: [300.0 + band, 400.0 + band, 500.0 + band] for band in vco.BANDS}
    vco.write_csv(tmp_path / "tuning.csv", vcs, curves)
    read_vcs, read_curves = vco.read_csv(tmp_path / "tuning.csv")
    assert read_vcs == pytest.approx(vcs)
    assert read_curves[7] == pytest.approx(curves[7])
    (tmp_path / "bad.csv").write_text("band,f_mhz_vc0.5\n0,300\n")
    with pytest.raises(ValueError):
        vco.read_csv(tmp_path / "bad.csv")
