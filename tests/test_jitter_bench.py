import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
from model import loop  # noqa: E402
from model.spice import SimulationError  # noqa: E402

F0 = 800e6
Q_MAX = 50e-15


def write_wrdata(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return path


# IMPULSE SENSITIVITY

def sine_ring(path, kicks, signs, drift=2e-4):
    """Eight outputs of an ideal sine oscillator, v(pk) = cos(theta - k pi / 4) and v(nk) = -v(pk).

    A charge q into a tank of amplitude q_max at phase theta shifts the phase by -(q / q_max) sin(theta),
    so the ISF against the place x after the rising zero crossing of p0 - n0 (theta = 3 pi / 2) is
    cos(2 pi x). The frequency creeps by drift over the run, as vring settles in the ring.
    """
    period = 1 / F0
    t = np.arange(0, kicks[-1] + 6 * period, period / 200)
    theta = 2 * np.pi * F0 * t * (1 + drift * t / t[-1])
    for at, sign in zip(kicks, signs):
        before = np.interp(at, t, theta)
        theta = theta + np.where(t > at, -(sign * jitter.KICK_C / Q_MAX) * np.sin(before), 0.0)
    columns = {"time": t}
    for k in range(4):
        columns[f"v(p{k})"] = np.cos(theta - k * np.pi / 4)
        columns[f"v(n{k})"] = -columns[f"v(p{k})"]
    columns["v(vring)"] = np.full_like(t, 1.3)
    return write_wrdata(path, columns)


@pytest.fixture(scope="module")
def sine_isf(tmp_path_factory):
    kicks, signs = jitter.kick_times(1 / F0)
    path = sine_ring(tmp_path_factory.mktemp("isf") / "isf.dat", kicks, signs)
    return jitter.isf_from_run(path, kicks, signs, F0)


def test_isf_of_a_sine_oscillator(sine_isf):
    sensitivity, period, _, residual = sine_isf
    gamma = lambda x: sensitivity(x) * Q_MAX
    assert period == pytest.approx(1 / F0, rel=1e-3)
    assert residual < 0.05e-12
    assert gamma(0.0) == pytest.approx(1.0, abs=0.03)      # charge on a rising node advances the phase
    assert gamma(0.5) == pytest.approx(-1.0, abs=0.03)
    assert abs(gamma(0.25)) < 0.03
    mean, rms = sensitivity.moments()
    assert abs(mean * Q_MAX) < 0.01
    assert rms * Q_MAX == pytest.approx(1 / np.sqrt(2), rel=0.01)


def test_isf_bias_points_follow_the_reference_edge(sine_isf):
    sensitivity, period, data, _ = sine_isf
    kicks, _ = jitter.kick_times(1 / F0)
    x, points, swing = jitter.bias_points(data, kicks, period, count=8)
    assert swing == pytest.approx(2.0, abs=0.01)
    assert points[0]["p0"] == pytest.approx(0.0, abs=0.02)     # p0 crosses n0 at x = 0
    assert points[2]["p0"] == pytest.approx(1.0, abs=0.02)     # and peaks a quarter cycle later
    assert list(x) == [k / 8 for k in range(8)]


def test_isf_run_at_the_wrong_frequency_fails(tmp_path):
    kicks, signs = jitter.kick_times(1 / F0)
    path = sine_ring(tmp_path / "isf.dat", kicks, signs)
    with pytest.raises(SimulationError, match="MHz"):
        jitter.isf_from_run(path, kicks, signs, 1.1 * F0)


def test_isf_run_missing_or_garbled_fails(tmp_path):
    kicks, signs = jitter.kick_times(1 / F0)
    with pytest.raises(SimulationError):
        jitter.isf_from_run(tmp_path / "none.dat", kicks, signs, F0)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(p0)\n0 0.1\n1e-9 nan\n")
    with pytest.raises(SimulationError):
        jitter.isf_from_run(garbled, kicks, signs, F0)


def test_sensitivity_needs_places_in_the_cycle():
    with pytest.raises(ValueError):
        jitter.Sensitivity(np.linspace(0, 1.2, 10), np.ones(10))
    with pytest.raises(ValueError):
        jitter.Sensitivity([0.1, 0.2], [1.0, 2.0])


# RING PHASE NOISE

def test_ring_white_noise_follows_gamma_rms():
    grid = jitter.GRID
    white = np.full((2, len(grid)), 1e-22)
    level = jitter.ring_phase_noise([3e12, -3e12], white, np.zeros_like(white), nodes=1)
    assert level == pytest.approx(9e24 * 1e-22 / (2 * (2 * np.pi * grid) ** 2), rel=1e-9)


def test_ring_flicker_follows_the_isf_mean():
    grid = jitter.GRID
    flicker = np.tile(1e-20 * 1e6 / grid, (2, 1))
    # an ISF of zero mean cancels flicker
    assert np.max(jitter.ring_phase_noise([3e12, -3e12], flicker, flicker, nodes=1)) == 0
    level = jitter.ring_phase_noise([3e12, 1e12], flicker, flicker, nodes=8)
    assert level == pytest.approx(8 * (2e12) ** 2 * flicker[0] / (2 * (2 * np.pi * grid) ** 2), rel=1e-9)


def test_pump_gating():
    assert jitter.pump_density(np.array([5.0]), np.array([4.0]), 0.01) == pytest.approx(0.01 * 1.0 + 1e-4 * 4.0)


# LOOP TRANSFERS

@pytest.fixture(scope="module")
def nominal():
    params = loop.nominal_params()
    point = loop.operating_point(params)
    scale = params["bw_lo_scale"]
    low = dict(point, i_p=scale * point["i_p"], i_i=scale * point["i_i"])
    return params, low


def test_transfer_gain_is_the_models(nominal):
    params, low = nominal
    f = np.array([1e4, 3e5, 2e6, 2e7])
    found = loop.noise_transfers(low, params["r1_ohm"], params["c1_f"], params["c2_f"], f,
                                 params["ota_gbw_hz"], params["vco_tau_s"])
    model = loop.open_loop(params, "ramp")
    assert found["gain"] == pytest.approx([complex(model(2j * np.pi * x)) for x in f], rel=1e-9)


def test_ring_is_high_passed_and_reference_low_passed(nominal):
    params, low = nominal
    f = np.array([1e3, 1e4, 1e8, 1e9])
    found = loop.noise_transfers(low, params["r1_ohm"], params["c1_f"], params["c2_f"], f, lag_s=10e-9)
    ring, reference = np.abs(found["ring"]), np.abs(found["input"])
    # type II: the ring's noise rises 40 dB a decade below the loop and passes above it
    assert ring[1] / ring[0] == pytest.approx(100, rel=0.05)
    assert ring[3] == pytest.approx(1, abs=0.01)
    # the reference passes times N below the loop and falls 40 dB a decade past the R1 C2 pole
    assert reference[0] == pytest.approx(16, rel=0.01)
    assert reference[2] / reference[3] == pytest.approx(100, rel=0.05)


def test_crossover_of_a_known_gain():
    gain = (1e6 / jitter.GRID) ** 2
    assert jitter.crossover(gain) == pytest.approx(1e6, rel=1e-3)
    with pytest.raises(ValueError):
        jitter.crossover(np.full_like(jitter.GRID, 2.0))


# QUANTIZATION

def test_modulator_idles_at_an_integer():
    assert not np.any(jitter.mash11(np.zeros(1000, dtype=int)))


def test_quantization_density_matches_the_modulator():
    bits = jitter.MASH_BITS
    frac = int(0.318309 * (1 << bits))
    offsets = jitter.mash11(np.full(20000, frac))
    assert np.mean(offsets) == pytest.approx(frac / (1 << bits), abs=1e-3)
    phase = 2 * np.pi * np.cumsum(offsets - frac / (1 << bits))
    # two-sided density over -f_ref/2 to f_ref/2 against the phase's variance
    f = np.linspace(-0.5, 0.5, 20001) * jitter.F_REF
    area = np.trapezoid(jitter.quantization_density(f), f)
    assert np.var(phase) == pytest.approx(area, rel=0.1)


def test_jitter_of_zero_and_of_a_flat_level():
    assert jitter.jitter_ps(np.zeros_like(jitter.GRID)) == 0.0
    level = np.full_like(jitter.GRID, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (jitter.F_HI - jitter.F_LO)) / (2 * np.pi * 800e6) * 1e12
    assert jitter.jitter_ps(level) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(ValueError):
        jitter.jitter_ps(np.r_[level[:-1], -1.0])


# DEVICE SPECTRA AND FILES

def noise_table(extra=0.0):
    f = np.geomspace(1e3, 1e8, 51)
    m1 = 1e-11 * np.sqrt(1 + 1e6 / f)
    r1 = np.full_like(f, 2e-12)
    return {"frequency": f, "inoise_spectrum": f * 0 + 1.0,
            "onoise.m.xota.xn1.msky130_fd_pr__nfet_01v8": m1,
            "onoise.m.xota.xn1.msky130_fd_pr__nfet_01v8.1overf": 1e-11 * np.sqrt(1e6 / f),
            "onoise.m.xota.xn1.msky130_fd_pr__nfet_01v8.id": f * 0 + 1e-11,
            "onoise_r.xfilt.xr1.rbody": r1, "onoise_r.xfilt.xr1.rbody_thermal": r1,
            "onoise_rprelo": f * 0 + 1e-13,
            "onoise_spectrum": np.sqrt(m1 ** 2 + r1 ** 2 + 1e-26 + extra)}


def test_device_spectra_group_and_split_flicker():
    frequency, spectra = jitter.device_spectra(noise_table())
    groups = jitter.grouped(frequency, spectra)
    assert set(groups) == {"ota", "r1"}
    total, flicker = groups["ota"]
    assert total == pytest.approx(1e-22 * (1 + 1e6 / jitter.GRID), rel=1e-6)
    assert flicker == pytest.approx(1e-22 * 1e6 / jitter.GRID, rel=1e-6)
    assert groups["r1"][0] == pytest.approx(4e-24, rel=1e-6)


def test_device_spectra_that_miss_a_device_fail():
    with pytest.raises(SimulationError, match="add up"):
        jitter.device_spectra(noise_table(extra=1e-22))
    table = noise_table()
    del table["onoise_spectrum"]
    with pytest.raises(SimulationError):
        jitter.device_spectra(table)


def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    levels = {"ring": np.full_like(jitter.GRID, 1e-10), "total": np.full_like(jitter.GRID, 2e-10)}
    jitter.write_csv(tmp_path / "phase_noise.csv", levels)
    frequency, read = jitter.read_csv(tmp_path / "phase_noise.csv")
    assert frequency == pytest.approx(jitter.GRID, rel=1e-5)
    assert read["total"] == pytest.approx(levels["total"])
    (tmp_path / "bad.csv").write_text("f_hz,l_total\n1e4,x\n")
    with pytest.raises(ValueError):
        jitter.read_csv(tmp_path / "bad.csv")
    with pytest.raises(ValueError):
        jitter.read_csv(tmp_path / "none.csv")


def test_replot_of_a_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter.py"), "--replot", str(tmp_path / "tt"),
                           "--plot", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_noise_file_skips_unused_parts_and_fails_on_used(tmp_path):
    table = noise_table()
    table["onoise.m.xota.xn1.msky130_fd_pr__nfet_01v8.id"] = table["frequency"] * np.nan
    path = write_wrdata(tmp_path / "noise.dat", table)
    frequency, spectra = jitter.noise_file(path)
    assert set(spectra) == {"xota", "xfilt", "rprelo"}
    table["onoise.m.xota.xn1.msky130_fd_pr__nfet_01v8.1overf"] = table["frequency"] * np.nan
    with pytest.raises(SimulationError, match="not finite"):
        jitter.noise_file(write_wrdata(tmp_path / "bad.dat", table))
    with pytest.raises(SimulationError):
        jitter.noise_file(tmp_path / "none.dat")


def test_kicks_keep_their_charge_in_the_deck():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    deck, times, signs = jitter.isf_deck(env, 3, 1.0, 1 / F0, "isf.dat")
    words = next(line for line in deck.splitlines() if line.startswith("Ikick")).split("pwl(")[1].rstrip(")").split()
    t, i = np.array(words[0::2], float), np.array(words[1::2], float)
    assert np.all(np.diff(t) > 0)
    charges = [np.trapezoid(i[(t >= at - 6e-12) & (t <= at + 6e-12)], t[(t >= at - 6e-12) & (t <= at + 6e-12)])
               for at in times]
    assert charges == pytest.approx(list(signs * jitter.KICK_C), rel=1e-3)
    centres = 0.5 * (t[1::4] + t[4::4])
    assert np.max(np.abs(centres - times)) < 0.01e-12
