"""Block parameters of the behavioural model at one corner, and the model's gain against the transistor chain.

Runs as a signoff command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR). The block decks write
parameters.json in $SIGNOFF_DIR, the model searches its own code on that file alone, and the chain bench,
with the netlist's extracted core, is simulated at that code.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from model import channel, noise, parameters

ROOT = Path(__file__).resolve().parent.parent
LABEL = "model"

DARK = 2.4
SIGNAL = 1.8
VCL = 1.4
FILTER_CODES = [0, 1, 2, 4, 8, 16, 31]

# first phase of the first pixel: fr falls at 8 ns and fi at 78 ns, and the held node is read 20 ns
# later, as the clamp and the hold switch sample it; the string behind the open window switch is still
# moving at 88 ns after the pixel's edge, and the held node with it
RESET_END = 8e-9
POINTS = (16e-9, 36e-9, 56e-9)
WINDOW_END = 78e-9
HELD_AT = 97e-9

RAILS = """vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vdrv_src vdrv_s 0 {{vdrv}}
rdrv vdrv_s vdrv 10
cdrv vdrv 0 1n
vcl_src vcl_s 0 {vcl}
rcl vcl_s vcl 10
ccl vcl 0 1n
""".format(vcl=VCL)

CLOCKED = ("fr", "fi", "cl", "shr", "sh")

# the string's input where a deck uses the core for its clamp alone; the window switch is open there
STRING_LEVEL = 1.5


def clock_taps(index, names=CLOCKED):
    """Each instance has its own 200 Ohm from the bench clocks, as the chain's one channel has."""
    return "\n".join(f"r{name}{index} {name}_s {name}{index} 200" for name in names)


def code_pins(code):
    return " ".join("vddd" if code >> bit & 1 else "0" for bit in reversed(range(5)))


# filter: the follower into the core at each code and pixel level, through the first phase. The clamp
# stays open and the hold switch closed, as in the signal phase, because the PMOS follower's gate charge
# follows its load current and moves lambda by about 1% between the clamped and the open clamp node.

FILTER = """filter deck of the urbcds model
.include {header}
.include {root}/benches/include/lambda.sp
.include {netlist}
.option reltol=1e-5 klu
{rails}
.include {root}/benches/include/clocks.sp
vclamp_open clamp_open 0 0
vhold_closed hold_closed 0 {{vdrv}}
{instances}
.tran 0.1n 98n
{measures}
.end
"""

FILTER_INSTANCE = """iref{k} vdda iref{k} 20u
vpix{k} pix_s{k} 0 {pixel}
rpix{k} pix_s{k} pix{k} 5k
cpix{k} pix{k} 0 0.5p
xbias{k} iref{k} vbnc{k} vbp{k} ibuf{k} icomp{k} vdda 0 bias
xsfn{k} pix{k} lpf_in{k} iref{k} vbnc{k} vdda 0 sfn
xcore{k} lpf_in{k} lpf_out{k} cl_in{k} cl_out{k} fr{k} fi{k} clamp_open {pins} vcl vdrv vddd 0 core
xsfp{k} lpf_out{k} cl_in{k} vbp{k} vdrv vdda 0 sfp
xsh{k} cl_out{k} hold{k} 0 hold_closed vcl vdrv 0 sh
{taps}
.ic v(cl_out{k})={vcl} v(hold{k})={vcl}
"""

FILTER_MEASURES = """.meas tran first{k} find v(lpf_out{k}) at={a}
.meas tran second{k} find v(lpf_out{k}) at={b}
.meas tran third{k} find v(lpf_out{k}) at={c}
.meas tran held{k} find v(lpf_out{k}) at={held}
.meas tran follower{k} find v(cl_in{k}) at={held}
.meas tran lambda{k} param='lambda(first{k}, second{k}, third{k})'
"""


# the test pixel's edges fall in the holds, as the chain's do at 82 ns and 180 ns, and reach the held node
# through the open window switch; one dark instance takes the 0.6 V edge at 82 ns to measure it
EDGE = f"pwl(0 {DARK} 82n {DARK} 83n {SIGNAL})"
MIDDLE_CODE = 16


def filter_instances():
    levels = [(code, name, f"dc {level}") for code in FILTER_CODES for name, level in (("dark", DARK), ("signal", SIGNAL))]
    return levels + [(MIDDLE_CODE, "edge", EDGE)]


def filter_deck(header, netlist):
    instances, measures = [], []
    for k, (code, _, pixel) in enumerate(filter_instances()):
        instances.append(FILTER_INSTANCE.format(k=k, pixel=pixel, pins=code_pins(code), taps=clock_taps(k, ("fr", "fi")), vcl=VCL))
        measures.append(FILTER_MEASURES.format(k=k, a=POINTS[0], b=POINTS[1], c=POINTS[2], held=HELD_AT))
    return FILTER.format(header=header, root=ROOT, netlist=netlist, rails=RAILS, instances="\n".join(instances),
                         measures="".join(measures))


def filter_terms(first, second, third, held, ratio, level):
    """Pedestal, as a share of the follower's level, and window injection, as a share of the charged value.

    The charging curve through the three points is extended back to the fall of fr, which gives the
    node's start (the reset switch's divider against the string and its release step), and forward to the
    fall of fi, where the step to the held value is the window switch's injection.
    """
    tau = channel.PHASE / ratio
    start = level - (level - first) * math.exp((POINTS[0] - RESET_END) / tau)
    charged = level - (level - first) * math.exp(-(WINDOW_END - POINTS[0]) / tau)
    return start / level, held / charged - 1


# static: the input follower's and the buffer's gains, output resistances, noise and the sampling capacitors;
# the pixel's source resistance is kept noiseless, since it is not the channel's, and the PMOS follower's
# spectra into each sample's load are written for the noise bench's own sum of the two samples

STATIC = """static deck of the urbcds model
.include {header}
.include {netlist}
{rails}
iref vdda iref 20u
xbias iref vbnc vbp ibuf icomp vdda 0 bias
vpd pd_s 0 {dark}
rpd pd_s pd 5k noisy=0
cpd pd 0 0.5p
xsfnd pd sfn_d iref vbnc vdda 0 sfn
vps ps_s 0 {signal}
rps ps_s ps 5k noisy=0
cps ps 0 0.5p
xsfns ps sfn_s iref vbnc vdda 0 sfn
vpz pz_s 0 {dark}
rpz pz_s pz 5k noisy=0
cpz pz 0 0.5p
xsfnz pz sfn_z iref vbnc vdda 0 sfn
isfnz 0 sfn_z dc 0 ac 1
vfz fz 0 {held_dark}
xsfpz fz sfp_z vbp vdrv vdda 0 sfp
isfpz 0 sfp_z dc 0 ac 1
{buffers}
* the PMOS follower into the clamp and hold as in each sample; the floating nodes get a noiseless bias path
irefn vdda irefn 20u
xbiasn irefn vbncn vbpn ibufn icompn vdda 0 bias
vfn fn 0 {held_dark}
xsfpn fn cln_in vbpn vdrv vdda 0 sfp
vlpfn lpfn_in 0 {string_level}
xcoren lpfn_in lpfn_out cln_in cln_out vdrv 0 cln 0 0 0 0 0 vcl vdrv vddd 0 core
vcln cln 0 0
vshn shn 0 {{vdrv}}
vshrn shrn 0 0
xshn cln_out holdn shrn shn vcl vdrv 0 sh
xbufn holdn outn outn ibufn vdda 0 fcbuf
cadcn outn 0 2p
rcln cln_out vcl 1g noisy=0
rholdn holdn vcl 1g noisy=0
{captest}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
print v(sfn_d) v(sfn_s) v(out_d) v(out_s) v(hold_in_d) v(hold_in_s)
ac lin 1 1meg 1meg
let r_sfn = abs(v(sfn_z))
let r_sfp = abs(v(sfp_z))
print r_sfn r_sfp
{capprint}
alter vpd acmag=1
noise v(sfn_d) vpd lin 1 10meg 10meg
let sfn_density = onoise_spectrum^2
print sfn_density
alter vhold_d acmag=1
noise v(out_d) vhold_d dec 20 1k 10g
let buffer_variance = onoise_total^2
print buffer_variance
alter vfn acmag=1
noise v(holdn) vfn dec 40 1k 10g
setplot previous
wrdata sig.txt onoise_spectrum
alter vcln dc={vdrv}
noise v(cln_in, cln_out) vfn dec 40 1k 10g
setplot previous
wrdata ref.txt onoise_spectrum
.endc
.end
"""

# each buffer has its own bias cell, since ibuf is a current of one buffer
BUFFER = """iref_{name} vdda iref_{name} 20u
xbias_{name} iref_{name} vbnc_{name} vbp_{name} ibuf_{name} icomp_{name} vdda 0 bias
vhold_{name} hold_in_{name} 0 {level}
xbuf_{name} hold_in_{name} out_{name} out_{name} ibuf_{name} vdda 0 fcbuf
cadc_{name} out_{name} 0 2p
"""


def static_deck(header, netlist, vdrv, held_dark):
    test_step = channel.REFERENCE_STEP
    buffers = "".join(BUFFER.format(name=name, level=level) for name, level in (("d", VCL), ("s", VCL - test_step)))
    captest, capprint = noise.capacitor_test(noise.capacitors(netlist.read_text()))
    return STATIC.format(header=header, netlist=netlist, rails=RAILS, dark=DARK, signal=SIGNAL, held_dark=held_dark,
                         string_level=STRING_LEVEL, buffers=buffers, captest=captest,
                         capprint=capprint, vdrv=vdrv)


def printed(text, name):
    """A value from ngspice's print, as 'name = number' or 'v(node) = number'."""
    return noise.value(text, re.escape(name), LABEL)


# clamp and hold: the PMOS follower steps the clamped node, the hold switch opens, the buffer follows

HOLD = """hold deck of the urbcds model
.include {header}
.include {netlist}
.option klu
{rails}
.include {root}/benches/include/clocks.sp
{instances}
.tran 0.1n 258n
.meas tran cl_in_d find v(cl_in0) at=190n
.meas tran cl_in_s find v(cl_in1) at=190n
.meas tran closed_d find v(hold0) at=190n
.meas tran closed_s find v(hold1) at=190n
.meas tran opened_d find v(hold0) at=250n
.meas tran opened_s find v(hold1) at=250n
.meas tran sampled_d find v(out0) at=256n
.meas tran sampled_s find v(out1) at=256n
.meas tran early_s find v(out1) at=126n
.meas tran late_s find v(out1) at=130n
.meas tran final_s find v(out1) at=190n
.end
"""

HOLD_INSTANCE = """iref{k} vdda iref{k} 20u
xbias{k} iref{k} vbnc{k} vbp{k} ibuf{k} icomp{k} vdda 0 bias
vf{k} f{k} 0 {drive}
xsfp{k} f{k} cl_in{k} vbp{k} vdrv vdda 0 sfp
vlpf{k} lpf_in{k} 0 {string_level}
xcore{k} lpf_in{k} lpf_out{k} cl_in{k} cl_out{k} vdrv 0 cl{k} 0 0 0 0 0 vcl vdrv vddd 0 core
xsh{k} cl_out{k} hold{k} shr{k} sh{k} vcl vdrv 0 sh
xbuf{k} hold{k} out{k} out{k} ibuf{k} vdda 0 fcbuf
cadc{k} out{k} 0 2p
{taps}
.ic v(hold{k})={vcl}
"""

# the test instance's filter level falls after the clamp has opened, over 2 ns, and stays there
HOLD_STEP_START = 120e-9


def hold_deck(header, netlist, held_dark, held_signal):
    drives = [f"dc {held_dark}", f"pwl(0 {held_dark} {HOLD_STEP_START} {held_dark} {HOLD_STEP_START + 2e-9} {held_signal})"]
    instances = [HOLD_INSTANCE.format(k=k, drive=drive, string_level=STRING_LEVEL, taps=clock_taps(k), vcl=VCL)
                 for k, drive in enumerate(drives)]
    return HOLD.format(header=header, root=ROOT, netlist=netlist, rails=RAILS, instances="\n".join(instances))


# the transistor chain at one code

def chain_deck(header, netlist, code):
    """benches/chain.sp on the given netlist, at the given code, run until its gain is read.

    The deck's own cell includes, parameters, overstress probes and later measures are left out.
    """
    deck = (ROOT / "benches/chain.sp").read_text()
    inputs = (ROOT / "benches/include/code25.sp").read_text()
    measures = (ROOT / "benches/include/chain_meas.sp").read_text()

    def code_level(match):
        return f"{match[1]}{{vddd}}" if code >> int(match[2]) & 1 else f"{match[1]}0"

    inputs, count = re.subn(r"(?m)^(vc(\d) +\S+ +0 +)(?:\{vddd\}|0)\s*$", code_level, inputs)
    if count != 5:
        raise SystemExit(f"{LABEL}: the chain's code sources set {count} code bits, not 5")
    kept = [line for line in measures.splitlines() if re.match(r"\.meas tran (out_dark_a|out_sig|gain_untrimmed) ", line)]
    if len(kept) != 3:
        raise SystemExit(f"{LABEL}: the chain's measures have no complete gain")

    title, _, body = deck.partition("\n")
    lines = [f"{title} (model bench, code {code})", f".include {header}", f".include {netlist}",
             f".include {ROOT}/spice/urbcds.sp"]
    for line in body.splitlines():
        if "benches/include/channel.sp" in line or "overstress/probes.sp" in line or re.match(r"\.param +vdd=", line):
            continue
        if "benches/include/code25.sp" in line:
            lines.append(inputs.replace("$ROOT", str(ROOT)))
            continue
        if "benches/include/static_inputs.sp" in line:
            lines.append((ROOT / "benches/include/static_inputs.sp").read_text().replace("$ROOT", str(ROOT)))
            continue
        if "benches/include/chain_meas.sp" in line:
            lines.extend(kept)
            continue
        if line.startswith(".tran"):
            line = ".tran 0.2n 1460n"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


# parameters from the three decks

def measure(folder, header, netlist, corner, temp, vdrv):
    filtered = noise.run(filter_deck(header, netlist), folder, "filter", LABEL)
    rows = {}
    for k, (code, name, _) in enumerate(filter_instances()):
        rows[code, name] = [noise.value(filtered, f"{quantity}{k}", LABEL) for quantity in ("first", "second", "third", "held", "lambda", "follower")]
    middle_dark, middle_signal = rows[MIDDLE_CODE, "dark"], rows[MIDDLE_CODE, "signal"]

    held_dark, held_signal = middle_dark[3], middle_signal[3]
    text = noise.run(static_deck(header, netlist, vdrv, held_dark), folder, "static", LABEL)
    level_dark, level_signal = printed(text, "v(sfn_d)"), printed(text, "v(sfn_s)")
    values = {
        "generator": "python3 -m model.bench",
        "corner": corner,
        "temp_c": temp,
        "phase_s": channel.PHASE,
        "spacing_s": noise.SPACING,
        "settle_s": 20e-9,
        "sample_s": 58e-9,
        "pixel_step_v": DARK - SIGNAL,
        "level_dark_v": level_dark,
        "a_sfn": (level_dark - level_signal) / (DARK - SIGNAL),
        "feedthrough": (rows[MIDDLE_CODE, "edge"][3] - held_dark) / (level_signal - level_dark),
        "r_sfn_ohm": printed(text, "r_sfn"),
        "a_sfp": (middle_dark[5] - middle_signal[5]) / (held_dark - held_signal),
        "r_sfp_ohm": printed(text, "r_sfp"),
        "a_buf": (printed(text, "v(out_d)") - printed(text, "v(out_s)")) / (printed(text, "v(hold_in_d)") - printed(text, "v(hold_in_s)")),
        "cf_f": printed(text, "cf_farad"),
        "ccl_f": printed(text, "ccl_farad"),
        "csh_f": printed(text, "csh_farad"),
        "sfn_density_v2hz": printed(text, "sfn_density"),
        "buffer_variance_v2": printed(text, "buffer_variance"),
        "codes": FILTER_CODES,
    }
    for name, level in (("dark", level_dark), ("signal", level_signal)):
        series = {"lambda": [], "pedestal": [], "injection": []}
        for code in FILTER_CODES:
            first, second, third, held, ratio, _ = rows[code, name]
            if not 0 < ratio < 10:
                raise SystemExit(f"{LABEL}: lambda at code {code}, {name} level, came out as {ratio:.4g}")
            pedestal, injection = filter_terms(first, second, third, held, ratio, level)
            series["lambda"].append(ratio)
            series["pedestal"].append(pedestal)
            series["injection"].append(injection)
        values |= {f"{key}_{name}": series[key] for key in series}

    held = noise.run(hold_deck(header, netlist, held_dark, held_signal), folder, "hold", LABEL)
    number = {name: noise.value(held, name, LABEL) for name in
              ("cl_in_d", "cl_in_s", "closed_d", "closed_s", "opened_d", "opened_s", "sampled_d", "sampled_s", "early_s", "late_s", "final_s")}
    closed = number["closed_d"] - number["closed_s"]
    values["k_cl"] = closed / (number["cl_in_d"] - number["cl_in_s"])
    values["hold_injection"] = (number["opened_d"] - number["opened_s"]) / closed - 1
    values["cp_f"] = values["ccl_f"] / values["k_cl"] - values["ccl_f"] - values["csh_f"]
    values["sfp_variance_v2"] = noise.follower_cds(folder, values["k_cl"])
    early, late = number["final_s"] - number["early_s"], number["final_s"] - number["late_s"]
    if not early / late > 1:
        raise SystemExit(f"{LABEL}: the buffer's step does not settle between 126 and 130 ns ({early:.4g} V, {late:.4g} V)")
    values["tau_buf_s"] = 4e-9 / math.log(early / late)
    return values


def chain_gain(folder, header, netlist, code):
    text = noise.run(chain_deck(header, netlist, code), folder, f"chain{code}", LABEL)
    return noise.value(text, "gain_untrimmed", LABEL)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        corner, temp, vdrv = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDRV"])
    except KeyError as missing:
        sys.exit(f"{LABEL}: {missing} is not set; run it through signoff sim")

    path = folder / "parameters.json"
    parameters.write(path, measure(folder, header, netlist, corner, temp, vdrv))
    values = parameters.read(path)
    code = channel.search(values)
    model_gain = channel.gain(code, values)
    chain = chain_gain(folder, header, netlist, code)
    if not 0.2 < chain < 0.8:
        raise SystemExit(f"{LABEL}: the chain's gain at code {code} is {chain:.4f}, so the channel is not working")

    print("note: gain_err_pct compares the model, on block parameters, with the transistor chain holding the extracted core")
    print(f"code = {code}")
    print(f"lambda = {channel.ratio(code, values, 'signal'):.5f}")
    print(f"gain_model = {model_gain:.6f}")
    print(f"gain_chain = {chain:.6f}")
    print(f"gain_err_pct = {abs(model_gain / chain - 1) * 100:.4f}")
    print(f"lambda31_err_pct = {abs(channel.ratio(31, values, 'signal') / values['lambda_signal'][-1] - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
