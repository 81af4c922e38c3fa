import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import model_params  # noqa: E402
from model.loop import (Drive, Loop, check_params, load_params, margins, nominal_params, ramp_current,
                        save_params)
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "model"
KVCO = 400e6
VC0 = 0.6


def linear_loop_params(i_p=80e-6, r1=6.25e3, c2=1e-16, integral=False):
    """Proportional pump into a tiny C2, so vc = vint + I_P R1 during a pulse, and one straight band."""
    params = dict(nominal_params())
    volts = np.asarray(params["band_vc"])
    params["band_mhz"] = np.tile(1e-6 * (800e6 + KVCO * (volts - VC0)), (16, 1))
    params["p_up_a"] = params["p_dn_a"] = [i_p] * 5
    params["i_up_a"] = params["i_dn_a"] = [i_p / 4 if integral else 0.0] * 5
    params["r1_ohm"], params["c2_f"] = r1, c2
    params["pump_v"] = [0.05, 0.3, 0.6, 1.2, 1.75]
    params["vco_tau_s"] = params["vco_delay_s"] = 0.0
    return check_params(params)


def locked_drive(band=0):
    return Drive(bias_en=True, ring_en=True, pfd_en=True, out_en=True, band=band, n=16)


def errors(loop, steps, band=0):
    return [loop.step(locked_drive(band)).phase_error_s for _ in range(steps)]


# LOOP RESPONSE

def test_lagging_fb_closes_geometrically():
    # A lag e runs the ring at f0 + K I_P R1 until the fb edge, so e shrinks by f0 / (f0 + K I_P R1).
    # The first fb edge already comes early, because the up pulse starts at the first ref edge.
    loop = Loop(linear_loop_params())
    loop.start_locked(0, 16, lag_s=1e-9)
    ratio = 800e6 / (800e6 + KVCO * 80e-6 * 6.25e3)
    seen = errors(loop, 6)
    expected = [1e-9 * ratio ** (k + 1) for k in range(6)]
    assert seen == pytest.approx(expected, rel=0.01)


def test_leading_fb_closes_geometrically():
    # A lead e holds the ring at f0 - K I_P R1 from the fb edge to the ref edge, delaying the next fb edge.
    # The starting lead has no dn pulse behind it, so the second cycle repeats it.
    loop = Loop(linear_loop_params())
    loop.start_locked(0, 16, lag_s=-1e-9)
    ratio = 1 - KVCO * 80e-6 * 6.25e3 / 800e6
    seen = errors(loop, 6)
    expected = [-1e-9] + [-1e-9 * ratio ** k for k in range(5)]
    assert seen == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("lag", [1e-9, -1e-9])
def test_phase_step_settles_with_right_sign(lag):
    loop = Loop(nominal_params())
    loop.start_locked(0, 16, lag_s=lag)
    vc_lock = loop.vc
    first = loop.step(locked_drive(0))
    assert math.copysign(1, first.vc - vc_lock) == math.copysign(1, lag)
    assert math.copysign(1, first.f_out_hz - 800e6) == math.copysign(1, lag)
    late = errors(loop, 200, 0)[-10:]
    assert max(abs(e) for e in late) < 2e-12
    assert loop.vc == pytest.approx(vc_lock, abs=1e-3)


def test_open_loop_reports_no_phase():
    loop = Loop(nominal_params())
    loop.start_locked(0, 16)
    sense = loop.step(Drive(bias_en=True, ring_en=True, band=0, n=16))
    sense = loop.step(Drive(bias_en=True, ring_en=True, band=0, n=16))
    assert math.isnan(sense.phase_error_s)
    assert not sense.pol and not sense.lwin


def test_tap_counts_both_edges_of_f_over_4():
    loop = Loop(nominal_params())
    loop.start_locked(0, 16)
    drive = Drive(bias_en=True, ring_en=True, band=0, n=16)
    toggles = sum(len(loop.step(drive).tap_times) for _ in range(16))
    # 800 MHz over 16 cycles of 20 ns, two toggles every four ring cycles
    assert abs(toggles - 800e6 * 16 * 20e-9 / 2) <= 1


def test_dead_ring_gives_no_tap():
    loop = Loop(nominal_params())
    loop.start_locked(0, 16)
    loop.ring_dead = True
    sense = loop.step(locked_drive(0))
    assert sense.tap_times == [] and sense.f_out_hz == 0 and not sense.out_on


def test_ring_that_never_starts():
    loop = Loop(nominal_params(ring_starts=False))
    drive = Drive(bias_en=True, ring_en=True, pre_hi=True)
    senses = [loop.step(drive) for _ in range(100)]
    assert all(not s.tap_times and s.f_out_hz == 0 for s in senses)


def test_modulus_is_loaded_at_the_fb_edge():
    # An fb edge in the first half of step k loads that step's n; one in the second half loads the
    # next step's, as the modulator launches n on the falling reference edge.
    loop = Loop(nominal_params())
    loop.start_locked(0, 16, lag_s=0.2e-9, closed=False)
    edges = set()
    for n in (17, 16, 8, 12):
        loop.step(Drive(bias_en=True, ring_en=True, band=0, n=n))
        edges |= set(loop.fb_edges)
    expected = [0.2e-9, 21.45e-9, 41.45e-9, 51.45e-9, 66.45e-9]
    assert sorted(edges) == pytest.approx(expected, abs=1e-12)


def test_ramp_pump_adds_bit_weights():
    params = nominal_params(ramp_lsb_scale=1.25)
    assert ramp_current(params, "up", 0b101) == pytest.approx(5 * 62.5e-9)
    assert ramp_current(params, "dn", 255) == pytest.approx(255 * 62.5e-9)


# PARAMETER FILES

def test_parameters_survive_a_file(tmp_path):
    path = tmp_path / "params.json"
    save_params(nominal_params(kvco_scale=1.3), path)
    assert margins(load_params(path)) == pytest.approx(margins(nominal_params(kvco_scale=1.3)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load_params(tmp_path / "none.json")


@pytest.mark.parametrize("name", ["garbled.json", "short_band_table.json", "text_value.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(ValueError):
        load_params(CASES / name)


# MARGINS

def test_margins_of_a_first_order_loop():
    # With no integral pump and no C2 the open loop is K I_P R1 / (N s) with the T_ref/2 lag.
    params = linear_loop_params(c2=1e-18)
    crossover, margin = margins(params, "normal")
    expected = KVCO * 80e-6 * 6.25e3 / (2 * math.pi * 16)
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * expected * 10e-9, abs=0.05)
    ramp_crossover, ramp_margin = margins(params, "ramp")
    assert ramp_crossover == pytest.approx(expected / 4, rel=1e-3)
    assert ramp_margin == pytest.approx(90 - 360 * expected / 4 * 10e-9, abs=0.05)


def test_margins_at_the_design_point():
    crossover, margin = margins(nominal_params(vco_tau_s=0.0, vco_delay_s=0.0))
    assert crossover == pytest.approx(2.5e6, rel=0.03)
    assert margin == pytest.approx(53, abs=1)

    # the control lag costs its pole's phase and its delay's at the same crossover
    tau, delay = 2.6e-9, 0.6e-9
    lagged_crossover, lagged_margin = margins(nominal_params(vco_tau_s=tau, vco_delay_s=delay))
    w = 2 * math.pi * lagged_crossover
    assert lagged_crossover == pytest.approx(crossover, rel=0.01)
    assert margin - lagged_margin == pytest.approx(math.degrees(math.atan(w * tau) + w * delay), abs=0.1)


def test_ring_follows_a_vc_step_through_the_lag():
    # vc jumps by dv at once through the tiny C2, and each reference cycle averages K dv (1 - e^(-t/tau)).
    tau, dv, period = 5e-9, 0.02, 20e-9
    params = dict(linear_loop_params())
    params["vco_tau_s"] = tau
    loop = Loop(check_params(params))
    loop.start_locked(0, 16, closed=False)
    loop.vint += dv
    drive = Drive(bias_en=True, ring_en=True, out_en=True, band=0, n=16)
    seen = [loop.step(drive).f_out_hz - 800e6 for _ in range(3)]
    expected = [KVCO * dv * (1 - tau / period * math.exp(-k * period / tau) * -math.expm1(-period / tau))
                for k in range(3)]
    assert seen == pytest.approx(expected, rel=2e-3)
    assert loop.vf == pytest.approx(VC0 + dv, abs=1e-4)


# BENCH MEASURES

def square(t, f_hz, vdd=1.8, duty=0.5):
    return vdd * ((t * f_hz) % 1.0 < duty)


def test_window_frequency_of_a_square_wave():
    t = np.arange(0, 40e-9, 5e-12)
    f = model_params.window_frequency(t, square(t, 437e6, duty=0.4), 1.8, 10e-9, 30e-9)
    assert f == pytest.approx(437e6, rel=2e-3)


def test_window_frequency_needs_two_periods():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(SimulationError):
        model_params.window_frequency(t, square(t, 100e6), 1.8, 10e-9, 20e-9)


def test_pulse_widths_of_known_pulses():
    t = np.arange(0, 60e-9, 1e-12)
    v = 1.8 * (((t % 20e-9) > 2e-9) & ((t % 20e-9) < 2.2e-9))
    widths = model_params.pulse_widths(t, v, 0.9, 10e-9)
    assert list(widths) == pytest.approx([200e-12, 200e-12], abs=2e-12)


def test_echoed_lines_and_garbled_ones():
    log = "noise\nramp up 3 1.5e-07\nramp dn 3 -1.4e-07\n"
    assert model_params.echoed(log, "ramp") == {("up", "3"): 1.5e-7, ("dn", "3"): -1.4e-7}
    with pytest.raises(SimulationError):
        model_params.echoed("ramp up 3 nan-ish\n", "ramp")
    with pytest.raises(SimulationError):
        model_params.echoed("nothing here\n", "ramp")


def test_ramp_fields_from_single_bits():
    bits = 8
    codes = model_params.ramp_codes(bits)
    weights = 50e-9 * 2.0 ** np.arange(bits)
    weights[-1] -= 25e-9                                 # MSB half an LSB short
    up = np.array([1e-9 + sum(w for k, w in enumerate(weights) if c >> k & 1) for c in codes])
    fields = model_params.ramp_fields(codes, up, up * 1.02, bits)
    assert fields["ramp_bits_up_a"] == pytest.approx(list(weights))
    assert fields["ramp_zero_up_a"] == pytest.approx(1e-9)
    assert fields["ramp_superposition_up_lsb"] == pytest.approx(0, abs=1e-9)
    flat = up.copy()
    flat[3] = flat[0]
    with pytest.raises(SimulationError):
        model_params.ramp_fields(codes, flat, up, bits)


def test_pump_signs_from_the_ammeters():
    lines = []
    for k in range(5):
        for tag in model_params.PUMP_CASES:
            sign = -1 if tag.startswith("up") else 1
            lines += [f"pump vmc_{tag} {k} {sign * 80e-6}", f"pump vmi_{tag} {k} {sign * 20e-6}"]
    pumps = model_params.read_pumps("\n".join(lines))
    assert pumps["p_up"] == pytest.approx([80e-6] * 5)
    assert pumps["i_dn"] == pytest.approx([20e-6] * 5)
    with pytest.raises(SimulationError):
        model_params.read_pumps("\n".join(line.replace("-8", "8") for line in lines))



def kick_edges(f0, k1, k2, tau, delay, t_kick=50e-9, v0=0.85):
    t = np.arange(30e-9, 90e-9, 2e-12)
    cycles = model_params.kick_cycles(t, t_kick, v0, f0, k1, k2, tau, delay)
    return np.interp(np.arange(1, np.floor(cycles[-1])), cycles, t + 30e-9 - t[0])


def test_lagged_first_order_step():
    t = np.arange(0, 20e-9, 10e-12)
    u = np.where(t >= 1e-9, 1.0, 0.0)
    out = model_params.lagged(t, u, 2e-9)
    at = np.searchsorted(t, 3e-9)
    assert out[at] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert out[0] == 0.0


def test_kick_fit_of_a_known_answer():
    f0, k1, k2, tau, delay = 428e6, 300e6, -150e6, 4.0e-9, 0.6e-9
    edges = kick_edges(f0, k1, k2, tau, delay)
    fit = model_params.fit_lag(edges, 50e-9, 0.85)
    assert fit["f0_hz"] == pytest.approx(f0, rel=1e-4)
    assert fit["gain_hz_v"] == pytest.approx(k1, rel=0.03)
    assert fit["tau_s"] == pytest.approx(tau, rel=0.05)
    assert fit["delay_s"] == pytest.approx(delay, abs=0.15e-9)
    slow = model_params.fit_lag(kick_edges(f0, k1, k2, 2 * tau, delay), 50e-9, 0.85)
    assert slow["tau_s"] == pytest.approx(2 * tau, rel=0.05)
    with pytest.raises(SimulationError):
        model_params.fit_lag(edges[edges < 52e-9], 50e-9, 0.85)


def test_bias_delay_of_an_exponential_start():
    t = np.arange(0, 400e-9, 0.1e-9)
    current = 10e-6 * -np.expm1(-np.maximum(t - 1e-9, 0) / 20e-9)
    assert model_params.bias_delay(t, current, 1e-9) == pytest.approx(20e-9 * math.log(20), rel=0.01)
    with pytest.raises(SimulationError):
        model_params.bias_delay(t, 10e-6 * -np.expm1(-t / 200e-9), 1e-9)
