"""Input-referred noise of the channel at 5 MS/s, an estimate from .noise of each phase and the sampling capacitors' kT/C.

ngspice has no periodic noise analysis, so each phase is held in its static switch configuration, its
spectrum is taken with .noise, and the sampling is done here: the filter-input noise through the reset-RC
window, the follower noise as stored on the clamp and hold capacitors, and the kT/C of every sampling
capacitor analytically. The clamp, hold and filter reset switches are closed in the .noise of the follower's samples,
so their own noise is taken out of those spectra by ngspice's per-device summary and counted in the kT/C terms alone.
Runs as a signoff command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) at the corner's
calibrated code, which it finds by its own search on the chain's gain.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import channel, window

ROOT = Path(__file__).resolve().parent.parent
PHASE = 70e-9
SPACING = 100e-9
CALIBRATED_GAIN = 0.5
CLAMP_PARASITIC = 0.1e-12

CIRCUIT = """
.include {netlist}
{supplies}
iref vdda iref 20u
{pixel}
rpix pix_s pix 5k noisy=0
cpix pix 0 0.5p
{codes}
xbias iref vbnc vbp ibuf icomp vdda 0 bias
xsfn pix sfn_out iref vbnc vdda 0 sfn
xcore lpf_in lpf_out cl_in cl_out fr fi cl code4 code3 code2 code1 code0 vcl_cl vdrv vddd 0 core
xsfp sfp_in cl_in vbp vdrv vdda 0 sfp
xsh sh_in hold shr sh vcl vdrv 0 sh
xbuf buf_in out out ibuf vdda 0 fcbuf
cadc out 0 2p
{links}
"""

# the blocks' inputs go through these links, where the time-domain check puts its noise sources
LINKS = """vnsfn lpf_in sfn_out 0
vnsfp sfp_in lpf_out 0
vncl vcl_cl vcl 0
vnhold sh_in cl_out 0
vnbuf buf_in hold 0"""

# static phase levels, changed between the analyses; the floating sampled nodes get a noiseless bias path
STATIC_PHASE = """vfr fr 0 {{vdrv}}
vfi fi 0 0
vclk cl 0 {{vdrv}}
vsh sh 0 {{vdrv}}
vshr shr 0 0
rcl cl_out vcl 1g noisy=0
rhold hold vcl 1g noisy=0
"""

NOISE = """noise deck of urbcds
.include {header}
{circuit}
""" + STATIC_PHASE + """{captest}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(lpf_in) vpix dec 40 1k 10g
setplot noise1
wrdata sfn.txt onoise_spectrum inoise_spectrum
noise v(cl_in,cl_out) vpix dec 40 1k 10g 1
setplot noise3
wrdata ref.txt onoise_spectrum
write ref.raw
alter vclk dc=0
noise v(hold) vpix dec 40 1k 10g 1
setplot noise5
wrdata sig.txt onoise_spectrum
write sig.raw
alter vsh dc=0
noise v(out) vpix dec 40 1k 10g
setplot noise7
wrdata buf.txt onoise_spectrum
ac lin 1 1meg 1meg
{capprint}
.endc
.end
"""

WINDOW = """window deck of urbcds
.include {header}
.include {root}/benches/include/lambda.sp
{circuit}
vfr fr 0 pwl(0 {{vdrv}} 8n {{vdrv}} 8.5n 0)
vfi fi 0 pwl(0 {{vdrv}} 78n {{vdrv}} 78.5n 0)
vclk cl 0 {{vdrv}}
vsh sh 0 {{vdrv}}
vshr shr 0 0
.tran 0.1n 90n
.meas tran filter_a find v(lpf_out) at=16n
.meas tran filter_b find v(lpf_out) at=36n
.meas tran filter_c find v(lpf_out) at=56n
.meas tran ratio param='lambda(filter_a, filter_b, filter_c)'
.end
"""

GAIN = """gain deck of urbcds
.include {header}
{circuit}
.include {root}/benches/include/clocks.sp
.tran 0.2n 2060n
.meas tran dark find v(out) at=1856n
.meas tran signal find v(out) at=2056n
.meas tran gain param='(dark-signal)/0.6'
.end
"""

# the gain deck starts from zero supplies, since the clocked channel's operating point needs ngspice's
# transient fallback at slow; pixels 5 to 8 are dark, pixel 9 carries 0.6 V, each read at 56 ns of the next pixel
TEST_PIXEL = "vpix pix_s 0 pwl(0 0 1u 2.4 1882n 2.4 1882.5n 1.8 1980n 1.8 1980.5n 2.4)"
TEST_SUPPLIES = "vdda vdda 0 pwl(0 0 1u {vdd})\nvddd vddd 0 pwl(0 0 1u {vddd})\nvdrv vdrv 0 pwl(0 0 1u {vdrv})\nvcl vcl 0 pwl(0 0 1u 1.4)"
NOISE_PIXEL = "vpix pix_s 0 dc 2.4 ac 1"
NOISE_SUPPLIES = "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\nvdrv vdrv 0 {vdrv}\nvcl vcl 0 1.4"


# each sampling capacitor by the cell and plate nets that carry it, in the schematic and in the extracted core
PLATES = {
    "cf": [("lpf", "out", "vssa"), ("core", "lpf_out", "vssa")],
    "ccl": [("clamp", "out", "in"), ("core", "cl_out", "cl_in")],
    "csh": [("sh", "out", "vssa")],
}


def capacitors(netlist):
    """The cap_cmim instances of Cf, Ccl and Csh as (w, l) lists, read from the cells' netlist."""
    found = {}
    for name, places in PLATES.items():
        for cell, top, bottom in places:
            body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", netlist)
            if not body:
                continue
            plates = []
            for line in re.findall(rf"(?im)^x\S+ +{top} +{bottom} +cap_cmim\b.*$", body[0]):
                size = dict(re.findall(r"(?i)\b([wl])=(\S+)", line))
                if set(size) != {"w", "l"}:
                    raise SystemExit(f"noise: a cap_cmim of {name} has no w and l: {line}")
                plates.append((size["w"], size["l"]))
            if plates:
                found[name] = plates
                break
        if name not in found:
            raise SystemExit(f"noise: the netlist has no cap_cmim for {name}")
    return found


def capacitor_test(plates):
    """A 1 A ac source into each capacitor's own copy, so ngspice gives its value at this corner."""
    lines, prints = [], []
    for name, sizes in plates.items():
        for index, (width, length) in enumerate(sizes):
            lines.append(f"x{name}{index} {name}_node 0 cap_cmim w={width} l={length}")
        lines.append(f"i{name} 0 {name}_node dc 0 ac 1")
        lines.append(f"r{name} {name}_node 0 1g noisy=0")
        prints.append(f"let {name}_farad = 1/(2*pi*1meg*abs(v({name}_node)))\nprint {name}_farad")
    return "\n".join(lines), "\n".join(prints)


def run(deck, folder, name, label="noise"):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(done.stdout)
    # ngspice warns of each operating-point homotopy that fails before the next one succeeds, so a
    # "failed" counts only outside those warnings; an operating point that is never found prints an Error
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|^(?!Warning:).*failed", done.stdout):
        raise SystemExit(f"{label}: ngspice failed on {name}; see {folder / (name + '.log')}")
    return done.stdout


def value(text, name, label="noise"):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise SystemExit(f"{label}: ngspice printed no {name}")
    try:
        number = float(match[1])
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise SystemExit(f"{label}: {name} is {match[1]}")
    return number


def spectrum(path, columns=1):
    """(frequency, one-sided densities in V^2/Hz) from wrdata's columns of V/sqrt(Hz)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise: cannot read {path}: {error}")
    if data.shape[1] < 1 + columns or data.shape[0] < 10:
        raise SystemExit(f"noise: {path} holds too few points or columns")
    return data[:, 0], [data[:, 1 + index] ** 2 for index in range(columns)]


def follower_cds(folder, clamp_share, spectra=None):
    """Variance at the clamp node of the follower noise, stored on Ccl at the clamp's opening and on Csh 100 ns later.

    The two samples see one source through different loads, so its slow part cancels: the reference sample enters
    scaled by the clamp share, and the two are taken as coherent with the phase of the 100 ns delay. spectra, if
    given, are (frequency, reference, signal) in place of the totals in ref.txt and sig.txt.
    """
    if spectra is None:
        frequency, (reference,) = spectrum(folder / "ref.txt")
        signal_frequency, (signal,) = spectrum(folder / "sig.txt")
        if not np.allclose(frequency, signal_frequency):
            raise SystemExit("noise: the follower's two spectra have different frequencies")
    else:
        frequency, reference, signal = spectra
    fine = window.grid(frequency[0], frequency[-1])
    first = np.interp(np.log(fine), np.log(frequency), clamp_share ** 2 * reference)
    second = np.interp(np.log(fine), np.log(frequency), signal)
    return window.integrated(fine, first + second - 2 * np.sqrt(first * second) * np.cos(2 * np.pi * fine * SPACING))


# switches whose own noise the kT/C terms carry, by the top-level nets of their channel
SWITCHES = {
    "clamp": [{"vcl_cl", "cl_out"}],
    "hold": [{"sh_in", "hold"}, {"vcl", "hold"}],
    "reset": [{"lpf_out", "0"}],
}
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(netlist):
    """{name: (ports, instance lines)} of every .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [word for word in ports.split() if "=" not in word]
        found[name.lower()] = (ports, [line.split() for line in body.splitlines() if line[:1].lower() == "x"])
    return found


def switch_devices(netlist, circuit):
    """{group: [instance paths]} of the transistors of SWITCHES, found through the hierarchy from the circuit's instances."""
    cells = subcircuits(netlist)
    found = {group: [] for group in SWITCHES}

    def walk(words, path, nets):
        *nodes, model = [word.lower() for word in words[1:] if "=" not in word]
        here = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if model in TRANSISTORS:
            for group, pairs in SWITCHES.items():
                if {nets(nodes[0]), nets(nodes[2])} in pairs:
                    found[group].append(here)
            return
        if model not in cells:
            return
        ports, lines = cells[model]
        if len(ports) != len(nodes):
            raise SystemExit(f"noise: {here} has {len(nodes)} nodes where {model} has {len(ports)} ports")
        local = dict(zip((port.lower() for port in ports), (nets(node) for node in nodes)))
        for line in lines:
            walk(line, here, lambda net, local=local, here=here: local.get(net, f"{here}.{net}"))

    for line in circuit.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x":
            walk(words, "", lambda net: net.lower())
    for group, paths in found.items():
        if not paths:
            raise SystemExit(f"noise: no {group} switch found in the netlist")
    return found


def raw_plot(path):
    """(names, data) of an ngspice binary raw file of one real plot, data as points by vectors."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise SystemExit(f"noise: cannot read {path}: {error}")
    head, marker, body = content.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise SystemExit(f"noise: {path} has no readable header")
    if not marker or len(body) != 8 * count * points or "complex" in head.decode(errors="replace"):
        raise SystemExit(f"noise: {path} is not a whole real binary plot")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"noise: {path} holds values that are not finite")
    return names, data


def device_power(names, data, path, every=False):
    """One device's output density (V^2/Hz) from its generators' vectors, onoise_<letter>.<path>.<device>.

    With every, the sum over every device below path.
    """
    prefix = re.compile(rf"onoise_[a-z]\.{re.escape(path)}\.{'.+' if every else '[^.]+'}$")
    own = {name: index for index, name in enumerate(names) if prefix.match(name)}
    if not own:
        raise SystemExit(f"noise: the noise summary has no generator of {path}")
    # each device's total vector is the one that no other of its vectors extends by _generator
    totals = [name for name in own if not any(name != other and name.startswith(other + "_") for other in own)]
    return sum(data[:, own[name]] ** 2 for name in totals)


def without_switches(path, devices):
    """(frequency, total density, {group: density}) of a noise summary, with the switches' own share per group."""
    names, data = raw_plot(path)
    try:
        frequency, total = data[:, names.index("frequency")], data[:, names.index("onoise_spectrum")] ** 2
    except ValueError:
        raise SystemExit(f"noise: {path} has no frequency or onoise_spectrum")
    shares = {group: sum(device_power(names, data, device) for device in paths) for group, paths in devices.items()}
    rest = total - sum(shares.values())
    if np.any(rest < -1e-6 * total):
        raise SystemExit(f"noise: the switches' share in {path} exceeds the total")
    return frequency, np.maximum(rest, 0.0), shares


def estimate(folder, temp, devices):
    """The noise terms in uV rms, input-referred, from the spectra and values that the decks left in folder.

    The follower term is read without the own noise of the switches in devices, which the kT/C terms carry.
    """
    frequency, (sfn, sfn_in) = spectrum(folder / "sfn.txt", 2)
    gain_sfn = math.sqrt(sfn[0] / sfn_in[0])
    log = (folder / "noise.log").read_text()
    cf, ccl, csh = (value(log, f"{name}_farad") for name in ("cf", "ccl", "csh"))
    ratio = value((folder / "window.log").read_text(), "ratio")
    if not 0 < ratio < 10:
        raise SystemExit(f"noise: the filter's ratio T1/tau came out as {ratio:.3f}, which no window gives")
    to_filter = gain_sfn * (1 - math.exp(-ratio))
    ctotal = ccl + csh + CLAMP_PARASITIC
    clamp_share = ccl / ctotal

    reference_frequency, reference, reference_shares = without_switches(folder / "ref.raw", devices)
    signal_frequency, signal, signal_shares = without_switches(folder / "sig.raw", devices)
    if not np.allclose(reference_frequency, signal_frequency):
        raise SystemExit("noise: the follower's two summaries have different frequencies")
    follower = follower_cds(folder, clamp_share, (reference_frequency, reference, signal))
    closed = follower_cds(folder, clamp_share)
    shares = {group: follower_cds(folder, clamp_share, (reference_frequency, reference_shares[group], signal_shares[group]))
              for group in devices}

    buffer_frequency, (buffer,) = spectrum(folder / "buf.txt")
    terms = {
        "filter": channel.filter_variance(temp, cf) / to_filter ** 2,
        "sfn": channel.window_variance(frequency, sfn, ratio, PHASE, SPACING) / gain_sfn ** 2,
        "sfp": follower / CALIBRATED_GAIN ** 2,
        "clamp": channel.clamp_variance(temp, ccl, csh, CLAMP_PARASITIC) / CALIBRATED_GAIN ** 2,
        "hold": channel.hold_variance(temp, ccl, csh, CLAMP_PARASITIC) / CALIBRATED_GAIN ** 2,
        "buffer": window.integrated(buffer_frequency, buffer) / CALIBRATED_GAIN ** 2,
    }
    figures = {f"noise_{name}_uv": math.sqrt(variance) * 1e6 for name, variance in terms.items()}
    figures["noise_uv"] = math.sqrt(sum(terms.values())) * 1e6
    figures["noise_sfp_closed_uv"] = math.sqrt(closed) / CALIBRATED_GAIN * 1e6
    figures |= {f"noise_sfp_{group}_switch_uv": math.sqrt(share) / CALIBRATED_GAIN * 1e6 for group, share in shares.items()}
    figures |= {"noise_lambda": ratio, "noise_cf_pf": cf * 1e12, "noise_ccl_pf": ccl * 1e12, "noise_csh_pf": csh * 1e12}
    return figures


def code_sources(code):
    if not 0 <= code <= 31:
        raise SystemExit(f"noise: code {code} is outside the 5-bit trim")
    return "\n".join(f"vc{bit} code{bit} 0 {{vddd}}" if code >> bit & 1 else f"vc{bit} code{bit} 0 0" for bit in range(5))


def calibrated_code(header, netlist, folder, gains=None):
    """The search of the channel's start-up trim, on the gain: the largest code whose gain stays at or under 0.5.

    gains, if given, collects the chain's gain at every code tried.
    """
    gains = {} if gains is None else gains
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        circuit = CIRCUIT.format(netlist=netlist, root=ROOT, pixel=TEST_PIXEL, supplies=TEST_SUPPLIES, codes=code_sources(trial), links=LINKS)
        gain = value(run(GAIN.format(header=header, circuit=circuit, root=ROOT), folder, f"gain{trial}"), "gain")
        if not 0.2 < gain < 0.8:
            raise SystemExit(f"noise: the chain's gain at code {trial} is {gain:.4f}, so the channel is not working")
        print(f"search: code {trial} gain {gain:.5f}")
        gains[trial] = gain
        if gain <= CALIBRATED_GAIN:
            code = trial
    return code


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"noise: {missing} is not set; run it through signoff sim (make noise)")

    code = calibrated_code(header, netlist, folder)
    circuit = CIRCUIT.format(netlist=netlist, root=ROOT, pixel=NOISE_PIXEL, supplies=NOISE_SUPPLIES, codes=code_sources(code), links=LINKS)
    figures = estimate_at(header, netlist, folder, circuit, temp)
    print(f"noise_code = {code}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def estimate_at(header, netlist, folder, circuit, temp):
    text = netlist.read_text()
    devices = switch_devices(text, circuit)
    captest, capprint = capacitor_test(capacitors(text))
    run(NOISE.format(header=header, circuit=circuit, captest=captest, capprint=capprint), folder, "noise")
    run(WINDOW.format(header=header, circuit=circuit, root=ROOT), folder, "window")
    print("switches: each counted once, in the kT/C terms; the follower term is read without the own noise of "
          + ", ".join(f"{len(paths)} {group}" for group, paths in devices.items()) + " switch transistors")
    return estimate(folder, temp, devices)


if __name__ == "__main__":
    main()
