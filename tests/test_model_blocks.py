import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
import model_params  # noqa: E402
from model import bandplan  # noqa: E402
from model.loop import Drive, Loop, check_params, nominal_params, operating_point  # noqa: E402
from model.spice import SimulationError  # noqa: E402

GUARD = 0.065
RESET = 0.2e-9
PERIOD = 20e-9


# PULSE CHARGE

def charges_for(dead, current=80e-6, scale=1.0, reset=RESET):
    """Charges of the cases when a pulse of width w delivers scale current (w - dead), none below dead."""
    def pulse(width):
        return scale * current * max(width - dead, 0.0)
    found = {}
    for tag, lag_ns in model_params.CHARGE_CASES.items():
        up = reset + max(lag_ns, 0) * 1e-9
        dn = reset + max(-lag_ns, 0) * 1e-9
        for pump in "pi":
            found[(pump, tag)] = pulse(up) - pulse(dn)
    return found


def steady(current=80e-6):
    return {(pump, side): current for pump in "pi" for side in ("up", "dn")}


def test_pulses_that_lose_charge_at_their_start():
    # a pulse w beyond the aligned case delivers I (w + 0.2 ns - 0.5 ns)
    fit = model_params.pulse_fit(charges_for(0.5e-9), steady())
    early, late, short = fit[("p", "up")]
    assert early == pytest.approx(2.2 / 2.5, rel=1e-6)
    assert late == pytest.approx(1.0, rel=1e-6)
    assert short == pytest.approx(0.95 / 1.25, rel=1e-6)
    params = model_params.pulse_params(fit)
    assert params["i_pulse_dn"] == pytest.approx(2.2 / 2.5, rel=1e-6)
    assert params["i_pulse_late_dn"] == pytest.approx(1.0, rel=1e-6)
    assert params["pulse_early_s"] == pytest.approx(2.5e-9)


def test_pulses_below_their_steady_current():
    fit = model_params.pulse_fit(charges_for(0.1e-9, scale=0.8), steady())
    assert fit[("p", "dn")] == pytest.approx((0.8, 0.8, 0.8), rel=1e-6)
    # twice the steady current, as from a swapped ammeter, fails
    with pytest.raises(SimulationError):
        model_params.pulse_params(model_params.pulse_fit(charges_for(0.0, scale=2.0), steady()))


def test_pulse_of_the_wrong_sign_fails():
    charges = charges_for(0.5e-9)
    for tag in ("lag1", "lag2", "lag6"):
        charges[("p", tag)] = -charges[("p", tag)]
    with pytest.raises(SimulationError):
        model_params.pulse_fit(charges, steady())


def test_pulse_charges_of_known_pulses():
    refs, fbs, cycles = model_params.charge_edges()
    t = np.arange(0, max(stop for _, stop in cycles.values()) + 1e-9, 5e-12)
    p_current = np.zeros_like(t)
    for ref, fb in zip(refs, fbs):
        # up from the earlier edge to the later one and a reset on, read as minus by the ammeter
        sign = 1 if fb >= ref else -1
        p_current[(t >= min(ref, fb)) & (t < max(ref, fb) + RESET)] = -sign * 80e-6
    data = {"time": t, "i(vmc)": p_current, "i(vmi)": p_current / 4}
    charges = model_params.pulse_charges(data)
    assert charges[("p", "lag2")] == pytest.approx(80e-6 * 2.7e-9, rel=0.01)
    assert charges[("p", "lag1")] == pytest.approx(80e-6 * 1.45e-9, rel=0.01)
    assert charges[("i", "lead2")] == pytest.approx(-20e-6 * 2.7e-9, rel=0.01)
    short = {key: value[t < cycles["lead2"][1] - 2e-9] for key, value in data.items()}
    with pytest.raises(SimulationError):
        model_params.pulse_charges(short)
    del data["i(vmi)"]
    with pytest.raises(SimulationError):
        model_params.pulse_charges(data)


# LOCK WINDOW

def walk(edge_ns, vdd=1.8):
    """ref every 20 ns, fb lagging by 3 ns plus 0.1 ns a cycle, lwin high beyond edge_ns."""
    t = np.arange(0, 900e-9, 10e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    lwin = np.zeros_like(t)
    for k in range(44):
        at = 10e-9 + k * PERIOD
        lag = (3.0 + 0.1 * k) * 1e-9
        ref[(t >= at) & (t < at + 10e-9)] = vdd
        fb[(t >= at + lag) & (t < at + lag + 10e-9)] = vdd
        if lag > edge_ns * 1e-9:
            lwin[(t >= at + 6e-9) & (t < at + PERIOD + 6e-9)] = vdd
    return t, ref, fb, lwin


def test_window_edge_of_a_known_walk():
    assert model_params.window_edge(*walk(4.52), 1.8) == pytest.approx(4.55e-9, abs=0.02e-9)
    assert model_params.window_edge(*walk(5.81), 1.8) == pytest.approx(5.85e-9, abs=0.02e-9)


def test_window_walk_that_never_crosses_fails():
    with pytest.raises(SimulationError):
        model_params.window_edge(*walk(9.0), 1.8)


# BANDS

def tops_of(table):
    return {band: float(f) for band, f in enumerate(table)}


def test_curve_bands_hold_the_searched_band_of_every_pair():
    tops = tops_of(np.geomspace(905.0, 470.0, 16))
    chosen = model_params.curve_bands(tops, GUARD)
    for pair in bandplan.PAIRS_MHZ:
        band = bandplan.searched_band(tops, pair, GUARD)
        assert band in chosen
    assert len(chosen) < 16


def test_complete_curves_scale_the_nearest_shape():
    tops = tops_of(np.geomspace(905.0, 470.0, 16))
    curves = {3: [600.0, 700.0, tops[3]], 10: [380.0, 440.0, tops[10]]}
    table = model_params.complete_curves(tops, curves)
    assert table[3] == curves[3]
    assert table[4][-1] == pytest.approx(tops[4])
    assert table[4][0] / table[4][-1] == pytest.approx(600.0 / tops[3])
    assert table[12][1] / table[12][-1] == pytest.approx(440.0 / tops[10])
    with pytest.raises(SimulationError):
        model_params.complete_curves(tops, {})


# BAND CHOICE

def params_with_tops(tops):
    return nominal_params(band_tops_mhz=tops)


def test_operating_point_follows_the_search_in_whole_counts():
    # 868.5 MHz clears the old threshold in MHz (868.25) but reads 138 counts, one short of the reach
    tops = np.geomspace(960.0, 470.0, 16)
    tops[3], tops[2] = 868.5, 905.0
    point = operating_point(params_with_tops(tops))
    assert point["band"] == 2
    assert point["band"] == bandplan.searched_band(tops_of(tops), (750, 800), GUARD)
    tops[3] = 869.0
    assert operating_point(params_with_tops(tops))["band"] == 3


def test_step_band_follows_the_search_in_whole_counts():
    # 497 MHz clears the old threshold in MHz (495.5) but not the reach of 80 counts (500 MHz)
    tops = np.geomspace(960.0, 470.0, 16)
    tops[14], tops[15] = 520.0, 497.0
    bands = Loop(params_with_tops(tops)).bands
    band, vc = agreement.step_band(bands, GUARD, 1.8)
    assert band == 14
    assert bands.frequency(band, vc) == pytest.approx(400e6, rel=1e-3)


def test_operating_point_without_a_band_fails():
    with pytest.raises(ValueError):
        operating_point(params_with_tops(np.full(16, 700.0)))


# DEAD TIME AND WINDOW IN THE LOOP

def test_pump_pulses_take_their_measured_share():
    params = dict(nominal_params())
    params["p_pulse_up"], params["p_pulse_late_up"], params["pulse_early_s"] = 0.8, 0.9, 2.5e-9
    loop = Loop(check_params(params))
    loop.start_locked(3, 16)
    loop.drive = Drive(bias_en=True, ring_en=True, pfd_en=True, band=3, n=16)
    loop.up, loop.up_rise = True, 0.0
    i_int, i_prop = loop._currents(1e-9)
    assert i_prop == pytest.approx(0.8 * 80e-6, rel=0.01)
    assert i_int == pytest.approx(20e-6, rel=0.01)
    assert loop._currents(3e-9)[1] == pytest.approx(0.9 * 80e-6, rel=0.01)


def test_first_cycle_kick_follows_the_pulse_share():
    # the kick of a 2.5 ns lag, less its share of the first cycle's ring phase, scales with the share
    rises = []
    for share in (1.0, 0.5):
        params = dict(nominal_params())
        params["p_pulse_up"] = params["p_pulse_late_up"] = share
        params["i_pulse_up"] = params["i_pulse_dn"] = params["i_pulse_late_up"] = params["i_pulse_late_dn"] = 1e-6
        params["vco_tau_s"] = 0.0
        loop = Loop(check_params(params))
        loop.start_locked(3, 16, lag_s=2.5e-9)
        f0 = loop.bands.frequency(3, loop.vc)
        rises.append(loop.step(Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=3, n=16))
                     .f_out_hz - f0)
    # the pulse ends earlier in the faster ring, so the ratio falls a little below the share
    assert rises[1] / rises[0] == pytest.approx(0.47, abs=0.04)


def test_lock_window_sides_apart():
    params = dict(nominal_params())
    params["lwin_lag_s"], params["lwin_lead_s"] = 5.8e-9, 4.2e-9
    checked = check_params(params)
    assert (checked["lwin_lag_s"], checked["lwin_lead_s"]) == (5.8e-9, 4.2e-9)
    loop = Loop(checked)
    loop.start_locked(3, 16, lag_s=5.0e-9)
    drive = Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=3, n=16)
    assert not loop.step(drive).lwin
    params["lwin_lag_s"] = 4.2e-9
    loop = Loop(check_params(params))
    loop.start_locked(3, 16, lag_s=5.0e-9)
    assert loop.step(drive).lwin


def test_loop_without_a_lock_window():
    params = dict(nominal_params())
    del params["lwin_s"]
    with pytest.raises(ValueError):
        Loop(params)
    loop = Loop(params, lock_window=False)
    loop.start_locked(3, 16, lag_s=6e-9)
    sense = loop.step(Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=3, n=16))
    assert sense.lwin is None
    assert sense.f_out_hz > 800e6
