"""Seeded time-domain check of the noise estimate: the transistor chain with equivalent noise sources at each block's input.

ngspice's devices are silent in a transient, so every term of the estimate gets a source of its own, sized from
.noise of the same circuit or from the kT/C of the capacitors that the estimate reads, and drawn from fixed
seeds. The chain runs at the noise command's calibrated code on dark pixels, the output is read as the ADC reads
it, and the rms is referred to the input by the chain's gain. Runs as a signoff command bench (make noise-time).
"""

import argparse
import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import channel, noise

PIXEL = 200e-9
STEP = 0.5e-9
RUNS = 3
SETTLE_PIXELS = 40
PIXELS = 260
SAMPLE = 56e-9
# the sources start with the first pixel after the supply ramp; the first SETTLE_PIXELS are not read, since the
# follower's filtered bias takes several microseconds to settle
START = 1e-6
CONFIDENCE = 0.95
Z_CONFIDENCE = 1.959964
RESET_RELEASE = 8e-9
RESET_PULSE = (8.5e-9, 0.25e-9, 0.75e-9)
RESET_GM = 1e-3
STEP_TIMES = (150e-9, 230e-9)
EDGE = 0.5e-9

SPECTRA = """source spectra of urbcds
.include {header}
{circuit}
""" + noise.STATIC_PHASE + """.control
set wr_singlescale
set wr_vecnames
option numdgt=8
alter vpix acmag=0
alter vnsfp acmag=1
noise v(cl_in) vnsfp dec 40 1k 10g 1
setplot noise1
write sfp.raw
alter vnsfp acmag=0
alter vnbuf acmag=1
alter vsh dc=0
alter vclk dc=0
noise v(out) vnbuf dec 40 1k 10g
setplot noise3
wrdata buf_in.txt onoise_spectrum inoise_spectrum
.endc
.end
"""

TRANSIENT = """noise-time deck of urbcds, seed {seed}
.include {header}
{circuit}
.include {root}/benches/include/clocks.sp
.model filter_noise filesource (file="{name}.sfn.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model follower_noise filesource (file="{name}.sfp.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model buffer_noise filesource (file="{name}.buf.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model clamp_noise filesource (file="{name}.clamp.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model hold_noise filesource (file="{name}.hold.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model reset_noise filesource (file="{name}.reset.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.tran 0.2n {stop}
.save v(out)
.control
run
set wr_singlescale
option numdgt=10
wrdata {name}.out.txt v(out)
.endc
.end
"""

# each block's input noise in series with the link that CIRCUIT leaves for it; the filter reset's kT/C is a
# charge into the filter node just after the reset switch opens
SOURCES = """aflt %vd([lpf_in sfn_out]) filter_noise
afol %vd([sfp_in lpf_out]) follower_noise
abuf %vd([buf_in hold]) buffer_noise
acl %vd([vcl_cl vcl]) clamp_noise
ahold %vd([sh_in cl_out]) hold_noise
areset %v([reset_drive]) reset_noise
greset 0 lpf_out reset_drive 0 {gm}"""

DARK_PIXEL = "vpix pix_s 0 pwl(0 0 1u 2.4)"


def shaped(density, frequency, count, step, rng):
    """Gaussian noise of one-sided density (V^2/Hz on a frequency list), count samples step apart.

    Linear interpolation between the samples lowers the spectrum by sinc^4, so the shaping lifts it by as much.
    """
    bins = np.fft.rfftfreq(count, step)
    level = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    amplitude = np.sqrt(level / (2 * step)) / np.sinc(bins * step) ** 2
    white = np.fft.rfft(rng.standard_normal(count))
    return np.fft.irfft(white * amplitude, count)


def continuous(values, step):
    times = np.arange(values.size) * step
    return np.column_stack([times, values])


def held_steps(values, start, hold_from, hold_to=None):
    """A waveform that takes values[k] from hold_from into pixel k (counted from start) and, if hold_to is given,
    drops back to zero hold_to into that pixel, with EDGE ramps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, number in enumerate(values):
        edge = start + index * PIXEL + hold_from
        points += [(edge, level), (edge + EDGE, number)]
        level = number
        if hold_to is not None:
            back = start + index * PIXEL + hold_to
            points += [(back, number), (back + EDGE, 0.0)]
            level = 0.0
    return np.array(points)


def charge_pulses(charges, start, gm):
    """Control voltage of a transconductor that puts charges[k] into a node, two pulses a pixel."""
    begin, rise, flat = RESET_PULSE
    width = rise + flat
    points = [(0.0, 0.0)]
    for index, charge in enumerate(charges):
        edge = start + index * PIXEL / 2 + begin
        level = charge / width / gm
        points += [(edge, 0.0), (edge + rise, level), (edge + width, level), (edge + width + rise, 0.0)]
    return np.array(points)


def sfp_input(folder):
    """(frequency, density) of the PMOS follower and its bias, referred to the follower's input."""
    names, data = noise.raw_plot(folder / "sfp.raw")
    try:
        frequency = data[:, names.index("frequency")]
        total, referred = (data[:, names.index(name)] ** 2 for name in ("onoise_spectrum", "inoise_spectrum"))
    except ValueError:
        raise SystemExit(f"noise-time: {folder / 'sfp.raw'} has no frequency, onoise_spectrum or inoise_spectrum")
    own = noise.device_power(names, data, "xsfp", every=True) + noise.device_power(names, data, "xbias", every=True)
    return frequency, own * referred / total


def source_spectra(folder, figures, temp):
    """Each equivalent source's one-sided density, and the per-sample deviations of the kT/C sources."""
    frequency, (sfn, _) = noise.spectrum(folder / "sfn.txt", 2)
    cf, ccl, csh = (figures[f"noise_{name}_pf"] * 1e-12 for name in ("cf", "ccl", "csh"))
    ratio = figures["noise_lambda"]
    tau = noise.PHASE / ratio
    kt = channel.kt(temp)
    # the string's resistance, window switch and follower output included, as the estimate's 2kT/Cf counts them
    string = 4 * kt * tau / cf
    buffer_frequency, (_, buffer) = noise.spectrum(folder / "buf_in.txt", 2)
    clamp_node = ccl + noise.CLAMP_PARASITIC
    return {
        "sfn": (frequency, sfn + string),
        "sfp": sfp_input(folder),
        "buffer": (buffer_frequency, buffer),
        "clamp": math.sqrt(kt / (clamp_node + csh)),
        "hold": math.sqrt(kt * (clamp_node + csh) / (clamp_node * csh)),
        # charge of kT/C on Cf at the switch's opening, grown back by its decay to the pulse's centre
        "reset": math.sqrt(kt * cf) * math.exp((RESET_PULSE[0] + RESET_PULSE[1] + RESET_PULSE[2] / 2 - RESET_RELEASE) / tau),
    }


def write_sources(folder, name, sources, seed, pixels):
    rng = np.random.default_rng(seed)
    count = SETTLE_PIXELS + pixels + 1
    stop = START + count * PIXEL
    samples = int(round(stop / STEP)) + 2
    for key, file_key in (("sfn", "sfn"), ("sfp", "sfp"), ("buffer", "buf")):
        waveform = continuous(shaped(sources[key][1], sources[key][0], samples, STEP, rng), STEP)
        np.savetxt(folder / f"{name}.{file_key}.txt", waveform, fmt="%.6e")
    np.savetxt(folder / f"{name}.clamp.txt", held_steps(rng.standard_normal(count) * sources["clamp"], START - PIXEL, STEP_TIMES[0]), fmt="%.6e")
    np.savetxt(folder / f"{name}.hold.txt", held_steps(rng.standard_normal(count) * sources["hold"], START, STEP_TIMES[0], STEP_TIMES[1]), fmt="%.6e")
    np.savetxt(folder / f"{name}.reset.txt", charge_pulses(rng.standard_normal(2 * count) * sources["reset"], START, RESET_GM), fmt="%.6e")
    return stop


def samples(path, count):
    """out at 56 ns of each pixel after the settling ones, one held CDS result each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise-time: cannot read {path}: {error}")
    times = START + (SETTLE_PIXELS + 1 + np.arange(count)) * PIXEL + SAMPLE
    if data.shape[1] < 2 or data[-1, 0] < times[-1] or not np.all(np.isfinite(data[:, 1])):
        raise SystemExit(f"noise-time: {path} does not reach the last sample")
    return np.interp(times, data[:, 0], data[:, 1])


def detrended(values):
    """Deviations from a quadratic in the pixel index, which takes out the bias lines' slow settling."""
    index = np.arange(values.size)
    return values - np.polyval(np.polyfit(index, values, 2), index)


def interval(rms, freedom):
    """Confidence interval of an rms from its degrees of freedom, chi-square by Wilson and Hilferty."""
    def quantile(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3
    return rms * math.sqrt(freedom / quantile(Z_CONFIDENCE)), rms * math.sqrt(freedom / quantile(-Z_CONFIDENCE))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", choices=["bench", "record"], default="bench")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--pixels", type=int, default=PIXELS)
    parser.add_argument("--run", type=Path, help="the bench's noise_time.json, for record")
    parser.add_argument("--doc", type=Path, help="the markdown record to write")
    parser.add_argument("--command", default="make noise-time")
    arguments = parser.parse_args()
    if arguments.action == "record":
        if not arguments.run or not arguments.doc:
            parser.error("record needs --run and --doc")
        arguments.doc.write_text(record(read_result(arguments.run), arguments.command))
        return
    bench(arguments)


def bench(arguments):
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"noise-time: {missing} is not set; run it through signoff sim (make noise-time)")

    gains = {}
    code = noise.calibrated_code(header, netlist, folder, gains)
    circuit = noise.CIRCUIT.format(netlist=netlist, root=noise.ROOT, pixel=noise.NOISE_PIXEL, supplies=noise.NOISE_SUPPLIES,
                                   codes=noise.code_sources(code), links=noise.LINKS)
    figures = noise.estimate_at(header, netlist, folder, circuit, temp)
    noise.run(SPECTRA.format(header=header, circuit=circuit), folder, "spectra", "noise-time")
    sources = source_spectra(folder, figures, temp)

    chain = noise.CIRCUIT.format(netlist=netlist, root=noise.ROOT, pixel=DARK_PIXEL, supplies=noise.TEST_SUPPLIES,
                                 codes=noise.code_sources(code), links=SOURCES.format(gm=RESET_GM))
    decks = []
    for index in range(arguments.runs):
        name, seed = f"time{index}", 1000 + index
        stop = write_sources(folder, name, sources, seed, arguments.pixels)
        decks.append((TRANSIENT.format(seed=seed, header=header, circuit=chain, root=noise.ROOT, name=name, stop=f"{stop * 1e9:.1f}n"), name))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda job: noise.run(job[0], folder, job[1], "noise-time"), decks))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    deviations = np.concatenate([detrended(samples(folder / f"{name}.out.txt", arguments.pixels)) for _, name in decks])
    freedom = deviations.size - 3 * len(decks)
    gain = gains[code]
    rms = math.sqrt(np.sum(deviations ** 2) / freedom) / gain
    low, high = interval(rms, freedom)
    result = {
        "code": code, "gain": gain, "pixels": int(deviations.size), "runs": len(decks), "seeds": [1000 + index for index in range(len(decks))],
        "freedom": freedom, "confidence": CONFIDENCE, "rms_uv": rms * 1e6, "low_uv": low * 1e6, "high_uv": high * 1e6,
        "cpu_s": cpu, "estimate": figures, "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp,
    }
    (folder / "noise_time.json").write_text(json.dumps(result, indent=1))
    print(f"noise_code = {code}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    print(f"noise_time_gain = {gain:.6g}")
    print(f"noise_time_pixels = {deviations.size}")
    print(f"noise_time_uv = {rms * 1e6:.6g}")
    print(f"noise_time_low_uv = {low * 1e6:.6g}")
    print(f"noise_time_high_uv = {high * 1e6:.6g}")
    print(f"noise_time_cpu_s = {cpu:.6g}")


RESULT_KEYS = {"code": int, "gain": float, "pixels": int, "runs": int, "freedom": int, "confidence": float, "rms_uv": float,
               "low_uv": float, "high_uv": float, "cpu_s": float, "estimate": dict, "corner": str, "temp_c": float}


def read_result(path):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise-time: cannot read {path}: {error}")
    if not isinstance(result, dict):
        raise SystemExit(f"noise-time: {path} holds no JSON object")
    for key, kind in RESULT_KEYS.items():
        if not isinstance(result.get(key), kind) or isinstance(result.get(key), bool):
            raise SystemExit(f"noise-time: {path}: key {key} is missing or not a {kind.__name__}")
    for key in ("noise_uv", "noise_filter_uv", "noise_sfn_uv", "noise_sfp_uv", "noise_clamp_uv", "noise_hold_uv", "noise_buffer_uv"):
        if not isinstance(result["estimate"].get(key), (int, float)) or not math.isfinite(result["estimate"][key]):
            raise SystemExit(f"noise-time: {path}: the estimate has no {key}")
    return result


TERMS = (("filter", "filter resistor, window and reset switches, both phases"), ("sfn", "NMOS follower and its sink"),
         ("sfp", "PMOS follower and its bias, both samples"), ("clamp", "clamp kT/C"), ("hold", "hold kT/C"),
         ("buffer", "buffer into its load"))


def record(result, command):
    estimate = result["estimate"]
    rows = "\n".join(f"| {about} | {estimate[f'noise_{name}_uv']:.1f} |" for name, about in TERMS)
    ratio = result["rms_uv"] / estimate["noise_uv"]
    seeds = ", ".join(str(seed) for seed in result.get("seeds", [])) or "not recorded"
    return f"""# Noise in the time domain

Generated by model/noise_time.py from `{command}` (`signoff sim signoff/noise_time.toml noise_time --corner slow`).

The transistor chain ran at the {result['corner']} corner ({result['temp_c']:g} C) at code {result['code']}, the noise command's
calibrated code, on dark pixels. ngspice's devices make no noise in a transient, so each term of the estimate has
a seeded source of its own. The NMOS follower's noise and the filter string's 4kTR are one source in series with
the filter input, the PMOS follower's and the buffer's noise are sources in series with their inputs, each shaped
to its .noise spectrum referred to that input, and the kT/C of the filter reset, clamp and hold switches are a
charge on Cf after each reset and steps in series with the clamp and hold switches, drawn once a sample. The
output was read at 56 ns of the next pixel, as the ADC reads it, and divided by the chain's gain at that code,
{result['gain']:.4f} V/V.

| figure | value |
|---|---|
| rms, input-referred | {result['rms_uv']:.1f} uV |
| {result['confidence'] * 100:.0f}% confidence interval | {result['low_uv']:.1f} to {result['high_uv']:.1f} uV |
| estimate of the same run | {estimate['noise_uv']:.1f} uV |
| time domain over estimate | {ratio:.3f} |
| pixels | {result['pixels']} in {result['runs']} seeded runs (seeds {seeds}) |
| degrees of freedom | {result['freedom']} |
| CPU time of the transients | {result['cpu_s'] / 60:.0f} min |

The estimate's terms in the same run, input-referred:

| term | uV rms |
|---|---|
{rows}

Each run ramps the supplies over 1 us and reads no pixel for the next {SETTLE_PIXELS}, and its samples are taken
about a quadratic in the pixel index, since the follower's filtered bias is still settling. That takes three
degrees of freedom a run. The interval is the chi-square interval of the rms for independent samples.

The continuous sources are drawn every {STEP * 1e9:g} ns, so their spectra stop at {0.5 / STEP / 1e9:g} GHz. The
buffer's output noise above that is about 2% of its power. The kT/C sources are sized from the capacitors that
the estimate reads (with its 0.1 pF on the clamp node), so this run checks how each of those samples reaches the
output and how the spectral sources are folded into the samples, but not the kT/C variances themselves. The
PMOS follower's source carries the follower and its bias only, and the buffer input pair's part of the follower
term comes through the buffer's source.
"""


if __name__ == "__main__":
    main()
