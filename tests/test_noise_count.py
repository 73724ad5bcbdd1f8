import json
import math

import numpy as np
import pytest

from model import noise, noise_time

CELLS = """
.subckt sw a b g vssa
XM1 a g b vssa sg13_hv_nmos w=10u l=0.6u
.ends
.subckt clamp in out cl vcl vdda vssa
XC1 out in cap_cmim w=30u l=30u
XMS vcl cl out vssa sg13_hv_nmos w=40u l=0.6u ng=4
XMP1 clb cl vdda vdda sg13_hv_pmos w=2u l=0.5u
.ends
.subckt core lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl vdda vddd vssa
xreset lpf_out vssa fr vssa sw
xreset2 vssa lpf_out fr vssa sw
xwindow lpf_in lpf_out fi vssa sw
xclamp cl_in cl_out cl vcl vdda vssa clamp
.ends
.subckt sh in out shr sh vcl vdda vssa
XMN1 in sh out vssa sg13_hv_nmos w=8u l=0.6u
XMP1 out sh in vdda sg13_hv_pmos w=8u l=0.5u
XMN2 vcl shr out vssa sg13_hv_nmos w=8u
+ l=0.6u
.ends
"""


def circuit():
    return noise.CIRCUIT.format(netlist="cells.spice", pixel="", supplies="", codes="", links=noise.LINKS)


def test_the_switches_are_found_through_the_hierarchy():
    found = noise.switch_devices(CELLS, circuit())
    assert found == {"clamp": ["xcore.xclamp.xms"], "hold": ["xsh.xmn1", "xsh.xmp1", "xsh.xmn2"],
                     "reset": ["xcore.xreset.xm1", "xcore.xreset2.xm1"]}


def test_a_netlist_without_a_clamp_switch_is_refused():
    with pytest.raises(SystemExit, match="no clamp switch"):
        noise.switch_devices(CELLS.replace("XMS vcl cl out", "XMS vclx cl out"), circuit())


def write_raw(path, names, data, points=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, dtype="<f8").tobytes())
    return path


def summary(tmp_path):
    """Two devices: a follower of 3 nV/rtHz in two generators and a hold switch of 4 nV/rtHz in two."""
    frequency = np.logspace(3, 10, 50)
    follower, switch = 3e-9, 4e-9
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xsfp.xm1.nsg13_hv_pmos", "onoise_n.xsfp.xm1.nsg13_hv_pmos_idid", "onoise_n.xsfp.xm1.nsg13_hv_pmos_flicker",
             "onoise_n.xsh.xmn1.nsg13_hv_nmos", "onoise_n.xsh.xmn1.nsg13_hv_nmos_idid", "onoise_n.xsh.xmn1.nsg13_hv_nmos_idid"]
    columns = [frequency, np.full(50, 5e-9),
               np.full(50, follower), np.full(50, follower * 0.8), np.full(50, follower * 0.6),
               np.full(50, switch), np.full(50, switch * math.sqrt(0.5)), np.full(50, switch * math.sqrt(0.5))]
    return write_raw(tmp_path / "ref.raw", names, np.column_stack(columns))


def test_the_switch_share_is_taken_out_of_the_summary(tmp_path):
    frequency, rest, shares = noise.without_switches(summary(tmp_path), {"hold": ["xsh.xmn1"]})
    assert rest == pytest.approx(np.full(50, 9e-18), rel=1e-9)
    assert shares["hold"] == pytest.approx(np.full(50, 16e-18), rel=1e-9)
    names, data = noise.raw_plot(tmp_path / "ref.raw")
    assert noise.device_power(names, data, "xsfp", every=True) == pytest.approx(np.full(50, 9e-18), rel=1e-9)


def test_a_switch_without_generators_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no generator of xsh.xmn9"):
        noise.without_switches(summary(tmp_path), {"hold": ["xsh.xmn9"]})


def test_a_truncated_or_garbled_summary_is_refused(tmp_path):
    path = summary(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:-8])
    with pytest.raises(SystemExit, match="not a whole real binary plot"):
        noise.raw_plot(path)
    path.write_bytes(content.replace(b"No. Points: 50", b"No. Points: x"))
    with pytest.raises(SystemExit, match="no readable header"):
        noise.raw_plot(path)
    with pytest.raises(SystemExit, match="cannot read"):
        noise.raw_plot(tmp_path / "absent.raw")


def test_two_coherent_samples_of_white_noise():
    frequency = np.array([1e3, 1e9])
    density = np.full(2, 1e-17)
    variance = noise.follower_cds(None, 1.0, (frequency, density, density))
    top = 2 * np.pi * noise.SPACING
    expected = 1e-17 * (2 * (1e9 - 1e3) - 2 * (np.sin(top * 1e9) - np.sin(top * 1e3)) / top)
    assert variance == pytest.approx(expected, rel=2e-3)


def test_shaped_noise_has_the_density_asked_for():
    step = 0.5e-9
    frequency = np.array([1e3, 49.9e6, 50.1e6, 1e10])
    density = np.array([1e-16, 1e-16, 1e-30, 1e-30])
    values = noise_time.shaped(density, frequency, 2 ** 18, step, np.random.default_rng(3))
    assert np.var(values) == pytest.approx(1e-16 * 50e6, rel=0.03)


def test_a_charge_pulse_carries_its_charge():
    pulses = noise_time.charge_pulses(np.array([2e-15, -1e-15]), 1e-6, 1e-3)
    area = np.trapezoid(pulses[:, 1], pulses[:, 0]) * 1e-3
    assert area == pytest.approx(1e-15, rel=1e-9)
    assert pulses[1, 0] == pytest.approx(1e-6 + 8.5e-9)


def test_held_steps_hold_each_value_between_their_edges():
    values = np.array([1.0, -2.0])
    waveform = noise_time.held_steps(values, 0.0, 150e-9, 230e-9)
    level = np.interp([100e-9, 200e-9, 300e-9, 360e-9, 400e-9], waveform[:, 0], waveform[:, 1])
    assert level == pytest.approx([0.0, 1.0, 0.0, -2.0, -2.0])


def test_the_interval_follows_the_chi_square_quantiles():
    low, high = noise_time.interval(1.0, 100)
    assert low == pytest.approx(math.sqrt(100 / 129.561), rel=3e-3)
    assert high == pytest.approx(math.sqrt(100 / 74.222), rel=3e-3)


def test_a_short_output_is_refused(tmp_path):
    path = tmp_path / "time0.out.txt"
    path.write_text("0 1.4\n1e-6 1.4\n")
    with pytest.raises(SystemExit, match="does not reach"):
        noise_time.samples(path, 10)
    with pytest.raises(SystemExit, match="cannot read"):
        noise_time.samples(tmp_path / "absent.txt", 10)


def result():
    estimate = {key: 100.0 for key in ("noise_uv", "noise_filter_uv", "noise_sfn_uv", "noise_sfp_uv", "noise_clamp_uv", "noise_hold_uv", "noise_buffer_uv")}
    return {"code": 23, "gain": 0.4976, "pixels": 780, "runs": 3, "freedom": 771, "confidence": 0.95, "rms_uv": 180.0,
            "low_uv": 171.0, "high_uv": 190.0, "cpu_s": 6000.0, "estimate": estimate, "corner": "slow", "temp_c": 85.0}


def test_the_record_names_its_generator_and_command(tmp_path):
    path = tmp_path / "noise_time.json"
    path.write_text(json.dumps(result()))
    text = noise_time.record(noise_time.read_result(path), "make noise-time")
    assert "model/noise_time.py" in text and "make noise-time" in text
    assert "| rms, input-referred | 180.0 uV |" in text and "171.0 to 190.0 uV" in text


@pytest.mark.parametrize("change", [{"rms_uv": "180"}, {"estimate": {"noise_uv": 100.0}}, {"pixels": None}])
def test_a_garbled_result_is_refused(tmp_path, change):
    path = tmp_path / "noise_time.json"
    path.write_text(json.dumps(result() | change))
    with pytest.raises(SystemExit):
        noise_time.read_result(path)
    path.write_text(json.dumps(result())[:40])
    with pytest.raises(SystemExit, match="cannot read"):
        noise_time.read_result(path)
