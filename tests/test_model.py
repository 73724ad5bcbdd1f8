import json
import math

import pytest

from model import bench, channel, parameters, sweep, window

PHASE = 70e-9
CODES = [0, 1, 2, 4, 8, 16, 31]
TAU_ZERO = 70e-9
SHARES = [0.6e-9, 1.2e-9, 2.4e-9, 4.8e-9, 9.6e-9]


def tau(code):
    return TAU_ZERO - sum(share for bit, share in enumerate(SHARES) if code >> bit & 1)


def block_values(**changes):
    """A corner whose filter is a plain RC: no pedestal and no injection, so G = A_sfn (1 - e^-lambda) A_rest."""
    values = {
        "generator": "tests", "corner": "typ", "temp_c": 27.0,
        "phase_s": PHASE, "spacing_s": 100e-9, "settle_s": 20e-9, "sample_s": 58e-9,
        "pixel_step_v": 0.6, "level_dark_v": 1.5,
        "a_sfn": 0.98, "r_sfn_ohm": 960.0, "a_sfp": 0.99, "r_sfp_ohm": 500.0,
        "k_cl": 0.70, "hold_injection": 0.0, "a_buf": 1.0, "tau_buf_s": 5e-9,
        "cf_f": 2e-12, "ccl_f": 5.5e-12, "csh_f": 2.5e-12, "cp_f": 0.15e-12,
        "feedthrough": 0.0, "sfn_density_v2hz": 1e-16, "sfp_variance_v2": 0.0, "buffer_variance_v2": 0.0,
        "codes": CODES,
    }
    for level in ("dark", "signal"):
        values[f"lambda_{level}"] = [PHASE / tau(code) for code in CODES]
        values[f"pedestal_{level}"] = [0.0] * len(CODES)
        values[f"injection_{level}"] = [0.0] * len(CODES)
    values.update(changes)
    return parameters.check(values)


def rest(values):
    return values["a_sfn"] * values["a_sfp"] * values["k_cl"] * values["a_buf"]


def test_lambda_sums_the_bit_shares():
    values = block_values()
    assert channel.ratio(0, values) == pytest.approx(1.0)
    assert channel.ratio(31, values) == pytest.approx(70 / (70 - 18.6))
    assert channel.ratio(5, values) == pytest.approx(70 / (70 - 3.0))


def test_plain_filter_gives_the_product_of_the_stages():
    values = block_values()
    for code in (0, 13, 31):
        lam = PHASE / tau(code)
        assert channel.gain(code, values) == pytest.approx(rest(values) * (1 - math.exp(-lam)), rel=1e-6)


def test_pedestal_and_injection_raise_the_held_step():
    assert channel.held(1.0, 1.0, 0.1, 0.0) == pytest.approx(1 - 0.9 * math.exp(-1))
    assert channel.held(1.0, 1.0, 0.0, 0.05) == pytest.approx((1 - math.exp(-1)) * 1.05)
    plain = channel.gain(16, block_values())
    injected = channel.gain(16, block_values(injection_dark=[0.02] * 7, injection_signal=[0.02] * 7))
    assert injected / plain == pytest.approx(1.02, rel=1e-6)


def test_search_ends_on_the_largest_code_at_or_under_half():
    values = block_values()
    code = channel.search(values)
    gains = [channel.gain(trial, values) for trial in range(32)]
    assert all(later > earlier for earlier, later in zip(gains, gains[1:]))
    assert gains[code] <= 0.5 < gains[code + 1]
    assert code == 29


def test_settling_residues_lower_the_gain():
    slow = block_values(r_sfp_ohm=5000.0)
    residues = channel.settling(16, slow)
    assert residues["sfp"] > 1e-4
    assert channel.gain(16, slow) < channel.gain(16, block_values())


def test_white_noise_at_ratio_one_matches_the_closed_form():
    values = block_values()
    lam = 1.0
    terms = channel.input_noise(values, lam, PHASE, 100e-9, 0)
    closed = 1e-16 * lam * (1 + math.exp(-lam)) / (2 * PHASE * (1 - math.exp(-lam))) / values["a_sfn"] ** 2
    assert terms["sfn"] == pytest.approx(closed, rel=3e-3)
    assert window.white_closed_form(1e-16, lam, PHASE) == pytest.approx(closed * values["a_sfn"] ** 2, rel=1e-12)


def test_kt_over_c_terms_follow_the_capacitors():
    values = block_values()
    terms = channel.input_noise(values, 1.3, PHASE, 100e-9, 16)
    to_filter = values["a_sfn"] * (1 - math.exp(-1.3))
    kt = window.BOLTZMANN * 300.15
    assert terms["filter"] == pytest.approx(2 * kt / 2e-12 / to_filter ** 2, rel=1e-9)
    to_hold = to_filter * values["a_sfp"] * values["k_cl"]
    assert terms["hold"] == pytest.approx(kt * 5.65e-12 / (2.5e-12 * 8.15e-12) / to_hold ** 2, rel=1e-9)


def test_follower_noise_grows_with_the_root_of_the_pixel_rate():
    values = block_values()
    rms = [math.sqrt(channel.input_noise(values, 1.3, *sweep.phase(rate), 16)["sfn"]) for rate in (2.5e6, 5e6, 10e6)]
    assert rms[1] / rms[0] == pytest.approx(math.sqrt(2), rel=3e-3)
    assert rms[2] / rms[1] == pytest.approx(math.sqrt(2), rel=3e-3)
    assert sweep.phase(5e6) == pytest.approx((70e-9, 100e-9))


def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_a_sound_file_is_read(tmp_path):
    assert parameters.read(write(tmp_path / "p.json", block_values()))["k_cl"] == 0.70


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(parameters.ParameterError, match="absent.json"):
        parameters.read(tmp_path / "absent.json")


def test_a_truncated_or_garbled_file_is_refused(tmp_path):
    text = json.dumps(block_values())
    truncated = tmp_path / "truncated.json"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(parameters.ParameterError, match="truncated.json.*not a complete JSON file"):
        parameters.read(truncated)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text.replace('"a_sfn": 0.98', '"a_sfn": 0.98x'))
    with pytest.raises(parameters.ParameterError, match="garbled.json"):
        parameters.read(garbled)
    listed = write(tmp_path / "list.json", [1, 2, 3])
    with pytest.raises(parameters.ParameterError, match="no JSON object"):
        parameters.read(listed)


@pytest.mark.parametrize("key", ["a_sfn", "k_cl", "lambda_dark", "codes", "corner"])
def test_a_missing_key_is_named(tmp_path, key):
    values = block_values()
    del values[key]
    with pytest.raises(parameters.ParameterError, match=f"p.json: key {key}"):
        parameters.read(write(tmp_path / "p.json", values))


@pytest.mark.parametrize("key, value", [
    ("a_sfp", 1.02), ("k_cl", 1.5), ("a_buf", -0.99), ("cf_f", 0.0), ("sfn_density_v2hz", -1e-16), ("a_sfn", "0.98"),
])
def test_a_non_physical_scalar_is_named(tmp_path, key, value):
    with pytest.raises(parameters.ParameterError, match=f"key {key}"):
        parameters.read(write(tmp_path / "p.json", block_values() | {key: value}))


@pytest.mark.parametrize("first", [0.0, -1.0])
def test_a_lambda_at_or_below_zero_is_named(tmp_path, first):
    values = block_values()
    values["lambda_signal"] = [first] + values["lambda_signal"][1:]
    with pytest.raises(parameters.ParameterError, match="key lambda_signal"):
        parameters.read(write(tmp_path / "p.json", values))


def test_codes_without_a_bit_are_refused(tmp_path):
    values = block_values()
    for key in ("codes", "lambda_dark", "lambda_signal", "pedestal_dark", "pedestal_signal", "injection_dark", "injection_signal"):
        values[key] = values[key][:3] + values[key][4:]
    with pytest.raises(parameters.ParameterError, match="key codes lacks code 4"):
        parameters.read(write(tmp_path / "p.json", values))


def test_the_sweep_writes_its_lists(tmp_path, monkeypatch):
    source = write(tmp_path / "p.json", block_values())
    out, doc = tmp_path / "sweep.json", tmp_path / "sweep.md"
    monkeypatch.setattr("sys.argv", ["sweep", "--parameters", str(source), "--json", str(out), "--doc", str(doc), "--command", "make lambda-sweep"])
    sweep.main()
    data = json.loads(out.read_text())
    assert data["against_lambda"]["lambda"][0] == 0.5 and data["against_lambda"]["lambda"][-1] == 3.0
    assert len(data["against_lambda"]["noise_uv"]) == 26
    assert data["against_rate"]["rate_msps"] == list(range(1, 11))
    rising = data["against_rate"]["noise_uv"]
    assert all(later > earlier for earlier, later in zip(rising, rising[1:]))
    assert "make lambda-sweep" in doc.read_text()


def test_filter_terms_recover_a_known_curve():
    level, lam, pedestal, injection = 1.5, 1.25, -0.04, -0.05
    tau = PHASE / lam
    start = pedestal * level

    def curve(time):
        return level - (level - start) * math.exp(-(time - bench.RESET_END) / tau)

    first, second, third = (curve(time) for time in bench.POINTS)
    held = curve(bench.WINDOW_END) * (1 + injection)
    found = bench.filter_terms(first, second, third, held, lam, level)
    assert found == pytest.approx((pedestal, injection), abs=1e-9)
    assert channel.held(level, lam, *found) == pytest.approx(held, rel=1e-9)


def test_the_chain_runs_at_the_searched_code(tmp_path):
    deck = bench.chain_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 5)
    assert "vc0 code0 0 {vddd}" in deck and "vc1 code1 0 0" in deck and "vc2 code2 0 {vddd}" in deck
    assert "vc3 code3 0 0" in deck and "vc4 c4_s 0 0" in deck
    assert "benches/include/channel.sp" not in deck and "$ROOT" not in deck
    assert ".meas tran gain_untrimmed" in deck and ".tran 0.2n 1460n" in deck


def test_the_filter_deck_uses_the_one_lambda_definition():
    deck = bench.filter_deck("header.spice", "cells.spice")
    assert "benches/include/lambda.sp" in deck
    assert deck.count("param='lambda(first") == len(bench.filter_instances())
