import re

import pytest

from conftest import ROOT, simulate

CASES = ROOT / "tests" / "cases"
MEASURES = ROOT / "benches" / "include"


def measure(tmp_path, stimulus, measures, values, name="case"):
    deck = tmp_path / f"{name}.sp"
    params = " ".join(f"{key}={value}" for key, value in ({"vdd": 3.3} | values).items())
    deck.write_text(f"measure case\n.param {params}\n.include {CASES / stimulus}\n.include {MEASURES / measures}\n.end\n")
    text = simulate(deck, tmp_path / name)
    return {key.lower(): float(number) for key, number in re.findall(r"(?m)^(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)", text)}


def chain(tmp_path, **changes):
    values = dict(dark_a=1.4, sig=1.1, dark_b=1.4001, dark_up=1.4002, sig_up=1.1003, dark_down=1.3999, sig_down=1.0996,
                  supply_current=1e-3, vdrv=3.1, drive_current=100e-6, drive_peak=100e-6) | changes
    return measure(tmp_path, "chain_measures.sp", "chain_meas.sp", values)


def test_chain_figures_have_known_answers(tmp_path):
    found = chain(tmp_path)
    assert found["gain_untrimmed"] == pytest.approx(0.5, rel=1e-4)
    assert found["crosstalk_mv"] == pytest.approx(0.2, rel=1e-3)
    assert found["shift_dark_mv"] == pytest.approx(0.4, rel=1e-3)
    assert found["shift_sig_mv"] == pytest.approx(0.8, rel=1e-3)
    assert found["reset_shift_mv"] == pytest.approx(0.8, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["power_mw"] == pytest.approx(3.3 + 0.31, rel=1e-3)
    assert found["vdrv_ua"] == pytest.approx(100, rel=1e-3)
    assert found["vdrv_min_ua"] == pytest.approx(100, rel=1e-3)


def test_drive_rail_minimum_takes_the_lowest_pixel(tmp_path):
    assert chain(tmp_path, drive_peak=-20e-6)["vdrv_min_ua"] == pytest.approx(-20, rel=1e-2)
    assert chain(tmp_path, drive_peak=300e-6)["vdrv_min_ua"] == pytest.approx(100, rel=1e-2)


def test_reset_shift_takes_the_worst_in_either_order(tmp_path):
    found = chain(tmp_path, dark_up=1.4009, sig_up=1.1001, sig_down=1.0999)
    assert found["shift_dark_mv"] == pytest.approx(1.8, rel=1e-3)
    assert found["reset_shift_mv"] == pytest.approx(1.8, rel=1e-3)
    found = chain(tmp_path, dark_up=1.3997, dark_down=1.4001, sig_down=1.1007)
    assert found["shift_sig_mv"] == pytest.approx(1.4, rel=1e-3)
    assert found["reset_shift_mv"] == pytest.approx(1.4, rel=1e-3)


def test_crosstalk_sign_does_not_matter(tmp_path):
    assert chain(tmp_path, dark_b=1.3998)["crosstalk_mv"] == pytest.approx(0.4, rel=1e-3)


def inl(tmp_path, levels):
    return measure(tmp_path, "inl_measures.sp", "inl_meas.sp", {f"s{index}": level for index, level in enumerate(levels)})


def test_inl_of_a_straight_line_is_zero(tmp_path):
    assert inl(tmp_path, [1.4 - 0.05 * step for step in range(7)])["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_inl_finds_the_worst_step_either_way(tmp_path):
    line = [1.4 - 0.05 * step for step in range(7)]
    early = list(line)
    early[1] -= 0.003
    early[4] += 0.0015
    assert inl(tmp_path, early)["inl_pct"] == pytest.approx(1.0, rel=1e-3)
    late = list(line)
    late[1] -= 0.0015
    late[4] += 0.003
    assert inl(tmp_path, late)["inl_pct"] == pytest.approx(1.0, rel=1e-3)


def cal(tmp_path, **changes):
    values = dict(before_dark=1.4, before_test=1.118, after_dark=1.41, after_test=1.11, t_done=5000.7e-9,
                  bit4=1, bit3=0, bit2=1, bit1=1, bit0=0, vddd=1.2, dark=1.405, s3=0.301, s2=0.2995, s1=0.3004, s0=0.2992) | changes
    return measure(tmp_path, "cal_measures.sp", "cal_meas.sp", values)


def test_calibration_figures_have_known_answers(tmp_path):
    found = cal(tmp_path)
    assert found["gain_before"] == pytest.approx(0.47, rel=1e-4)
    assert found["gain_after"] == pytest.approx(0.5, rel=1e-4)
    assert found["code"] == 22
    assert found["cal_clocks"] == 20


def test_each_bit_reads_its_own_step(tmp_path):
    found = cal(tmp_path)
    assert found["step_b4_mv"] == pytest.approx(287.0, rel=1e-4)
    for bit, step in ((3, 301.0), (2, 299.5), (1, 300.4), (0, 299.2)):
        assert found[f"step_b{bit}_mv"] == pytest.approx(step, rel=1e-4)


def test_calibration_code_reads_every_bit_in_its_place(tmp_path):
    assert cal(tmp_path, bit4=0, bit3=1, bit2=0, bit1=0, bit0=1, vddd=1.08)["code"] == 9


def test_a_missing_node_fails_the_run(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(f"missing out\nvx x 0 1\nrx x 0 1k\n.param vdd=3.3\n.tran 1n 2060n\n.include {MEASURES / 'chain_meas.sp'}\n.end\n")
    with pytest.raises(RuntimeError):
        simulate(deck, tmp_path / "missing")


def lambda_of(tmp_path, tau, start=0.0, name="lambda"):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""lambda case
.include {MEASURES / 'lambda.sp'}
vstep x 0 pwl(0 {start} 1n {start} 1.5n 1)
rstep x y 1k
cstep y 0 {tau / 1e3}
.ic v(y)={start}
.tran 0.05n 80n uic
.meas tran filter_a find v(y) at=16n
.meas tran filter_b find v(y) at=36n
.meas tran filter_c find v(y) at=56n
.meas tran ratio param='lambda(filter_a, filter_b, filter_c)'
.end
""")
    return float(re.search(r"(?m)^ratio\s*=\s*(\S+)", simulate(deck, tmp_path / name))[1])


def test_lambda_of_a_known_charging_curve(tmp_path):
    assert lambda_of(tmp_path, 50e-9) == pytest.approx(1.4, rel=2e-3)
    assert lambda_of(tmp_path, 100e-9, name="slow") == pytest.approx(0.7, rel=2e-3)


def test_lambda_ignores_the_starting_step(tmp_path):
    assert lambda_of(tmp_path, 50e-9, start=-0.1, name="below") == pytest.approx(1.4, rel=2e-3)
    assert lambda_of(tmp_path, 50e-9, start=0.3, name="above") == pytest.approx(1.4, rel=2e-3)


def test_lambda_of_a_node_that_does_not_charge_fails(tmp_path):
    deck = tmp_path / "flat.sp"
    deck.write_text(f"lambda flat\n.include {MEASURES / 'lambda.sp'}\nvx y 0 1\nrx y 0 1k\n.tran 0.1n 80n\n"
                    ".meas tran filter_a find v(y) at=16n\n.meas tran filter_b find v(y) at=36n\n"
                    ".meas tran filter_c find v(y) at=56n\n.meas tran ratio param='lambda(filter_a, filter_b, filter_c)'\n.end\n")
    with pytest.raises(RuntimeError):
        simulate(deck, tmp_path / "flat")
    assert re.search(r"(?m)^ratio\s*=\s*failed", (tmp_path / "flat" / "run.log").read_text())
