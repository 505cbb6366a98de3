import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import extract
from measure.spectrum import harmonic_dbc
from model.__main__ import run_model

NOMINAL = Path(__file__).parent.parent / "model" / "nominal.params"
CYCLES = 2048


def parameters(tmp_path, name="loop.params", **changes):
    text = NOMINAL.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} \S+$", f"{key} {value}", text)
        assert count == 1, key
    path = tmp_path / name
    path.write_text(text)
    return path


def mean(tmp_path, params, dc, name="run"):
    return float(np.mean(run_model(tmp_path, params, CYCLES, name, dc=dc)[256:]))


@pytest.mark.parametrize("level", [0.5, -0.25])
def test_dc_input_gives_the_ideal_mean(tmp_path, level):
    # full scale is ID1 / Gm1 = 0.3 V
    assert mean(tmp_path, NOMINAL, level * 0.3) == pytest.approx(level, abs=2 / (CYCLES - 256))


def test_doubled_dac_current_halves_the_mean(tmp_path):
    doubled = parameters(tmp_path, d1="-15e-6", d2="-6e-6")
    single = mean(tmp_path, NOMINAL, 0.12, "single")
    double = mean(tmp_path, doubled, 0.12, "double")
    assert single == pytest.approx(0.4, abs=0.005)
    assert double == pytest.approx(single / 2, abs=0.005)


def test_flipped_comparator_saturates_the_loop(tmp_path):
    flipped = parameters(tmp_path, cmp_sign="-1")
    assert abs(mean(tmp_path, flipped, 0.03)) > 0.99


def test_seeded_noise_repeats_and_moves_the_bits(tmp_path):
    noisy = parameters(tmp_path, noise_density="1e-6", chain_white="1e-6", chain_flicker="1e-3")
    first = run_model(tmp_path, noisy, 512, "first", dc=0.03)
    again = run_model(tmp_path, noisy, 512, "again", dc=0.03)
    quiet = run_model(tmp_path, NOMINAL, 512, "quiet", dc=0.03)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, quiet)


# a gm1-like transfer over the input sweep's +-1.1 full scale: 25 uS, compressing, with every power to 7
SWEEP = np.linspace(-0.33, 0.33, 81)
SMOOTH = [2e-9, 25e-6, 1e-6, -2.8e-6, 2e-6, 5e-5, -4e-6, -2e-4]
ID1 = 7.5e-6


def smooth(u):
    return np.polynomial.polynomial.polyval(u, SMOOTH)


def test_fit_reproduces_a_smooth_transfer():
    coefficients, report = extract.fit_transfer("gm1", SWEEP, smooth(SWEEP), 0.3, ID1)
    assert np.allclose(coefficients, SMOOTH, rtol=1e-6, atol=1e-12)

    # HD3 at -6 dBFS from the expansion of sin^3, sin^5 and sin^7
    amplitude = 0.3 * 10 ** (-6 / 20)
    _, c1, _, c3, _, c5, _, c7 = SMOOTH
    fundamental = c1 * amplitude + 3 / 4 * c3 * amplitude ** 3 + 5 / 8 * c5 * amplitude ** 5 + \
        35 / 64 * c7 * amplitude ** 7
    third = c3 * amplitude ** 3 / 4 + 5 / 16 * c5 * amplitude ** 5 + 21 / 64 * c7 * amplitude ** 7
    hd3 = 20 * np.log10(abs(third / fundamental))
    at_minus_6 = report["levels"][extract.MINUS_6_DBFS]
    assert at_minus_6["fit"][1] == pytest.approx(hd3, abs=0.01)
    assert at_minus_6["swept"][1] == pytest.approx(hd3, abs=0.05)
    assert report["miss_db"] < extract.FIT_ERROR_DB


@pytest.mark.parametrize("flaw, message", [("kink", "rms"), ("noise", "rms"), ("notch", "harmonics")])
def test_fit_fails_beyond_its_bound(flaw, message):
    if flaw == "kink":
        # a slope step of 1 uS at 0.1 V, as when an output device leaves saturation
        current = smooth(SWEEP) + 1e-6 * np.maximum(SWEEP - 0.1, 0)
    elif flaw == "noise":
        current = smooth(SWEEP) + np.random.default_rng(1).normal(0, 1e-3 * ID1, len(SWEEP))
    else:
        # a 30 nS vee at zero, as at a crossover: within the rms bound, but clear in the harmonics at 0.1 of
        # full scale
        current = smooth(SWEEP) + 3e-8 * np.abs(SWEEP)
    with pytest.raises(MeasureError, match=f"gm1: .*{message}"):
        extract.fit_transfer("gm1", SWEEP, current, 0.3, ID1)


@pytest.mark.parametrize("term, value", [("g1quintic", "5e-4"), ("g1septic", "-5e-3")])
def test_higher_terms_move_the_bits(tmp_path, term, value):
    shaped = parameters(tmp_path, f"{term}.params", **{term: value})
    tone = {"amplitude": 0.15, "freq": 13 / (16384 * 39.0625e-9)}
    plain = run_model(tmp_path, NOMINAL, 1024, "plain", **tone)
    bent = run_model(tmp_path, shaped, 1024, term, **tone)
    assert not np.array_equal(plain, bent)


def test_transfer_follows_its_tangent_beyond_the_limit(tmp_path):
    # extrapolated, this septic term would turn gm1 over at 0.2 V; along the tangent at 0.1 V the input
    # current is 2.4 uA + 18 uS x 0.1 V
    steep = parameters(tmp_path, "steep.params", u_limit="0.1", g1septic="-1")
    assert mean(tmp_path, steep, 0.2) == pytest.approx(4.2 / 7.5, abs=0.01)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("go1 ")))
    with pytest.raises(MeasureError):
        run_model(tmp_path, path, 64, "short")


@pytest.mark.parametrize("line", ["g1 twenty", "g1", "gain 25e-6"])
def test_garbled_parameter_fails(tmp_path, line):
    path = tmp_path / "garbled.params"
    path.write_text(NOMINAL.read_text().replace("g1 25e-6", line))
    with pytest.raises(MeasureError):
        run_model(tmp_path, path, 64, "garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_model(tmp_path, tmp_path / "none.params", 64, "none")


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_each_bit_is_the_decision_of_its_own_edge(tmp_path):
    # without feedback a positive input holds v2 above the threshold from the first step, so the first
    # edge already decides 1; a writer one cycle late would give the reset state, 0, as bit 0
    open_loop = parameters(tmp_path, "open.params", d1="0", d2="0")
    assert run_model(tmp_path, open_loop, 8, "positive", dc=0.1).tolist() == [1.0] * 8
    assert run_model(tmp_path, open_loop, 8, "negative", dc=-0.1).tolist() == [-1.0] * 8


def test_unequal_dac_edges_make_a_second_harmonic(tmp_path):
    tone = {"amplitude": 0.15, "freq": 2 / (2048 * 39.0625e-9)}
    uneven = parameters(tmp_path, "uneven.params", delay_rise="1.75e-9", delay_fall="1.65e-9",
                        delay2_rise="1.75e-9", delay2_fall="1.65e-9")
    even = run_model(tmp_path, NOMINAL, 2176, "even", **tone)[128:]
    skewed = run_model(tmp_path, uneven, 2176, "skewed", **tone)[128:]
    assert harmonic_dbc(skewed, 2, 2) > harmonic_dbc(even, 2, 2) + 15


def test_equivalent_delays_of_stepped_currents():
    period, vdd = extract.PERIOD, 1.2
    pattern = ((1, 0.02), (0, 0.02), (0, 0.02), (1, 0.02), (1, 0.02), (0, 0.02))
    time = np.arange(0, 5.25e-9 + len(pattern) * period, 5e-12)
    edges = 5.25e-9 + period * np.arange(len(pattern))
    phase = (time - 5e-9) % period
    clk = vdd * np.clip(np.minimum(phase, period / 2 + 0.5e-9 - phase) / 0.5e-9, 0, 1) * (time > 5e-9)
    bs = np.zeros_like(time)
    current = np.full_like(time, 2e-6)
    for index, (bit, _) in enumerate(pattern):
        after = time >= edges[index] + (1.75e-9 if bit else 1.65e-9)
        bs[after] = vdd if bit else 0.0
        current[after] = 2e-6 if bit else -2e-6
    found = extract.equivalent_delays(time, clk, bs, {"dac1": current}, vdd, pattern, 1)
    assert np.allclose(found["dac1"]["rise"], 1.75e-9, atol=2e-12)
    assert np.allclose(found["dac1"]["fall"], 1.65e-9, atol=2e-12)
    with pytest.raises(MeasureError, match="not the pattern"):
        extract.equivalent_delays(time, clk, bs, {"dac1": current}, vdd, ((0, 0.02),) + pattern[1:], 1)
