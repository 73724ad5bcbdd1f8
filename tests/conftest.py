import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"is not a valid .* line|Unable to open input file|^Undefined parameter", re.M)
FAILED = re.compile(r"^\s*\S+\s*=\s*failed|meas.*failed!|Error: measure", re.M | re.I)


def simulate(deck, folder, models=False):
    """Run a small test deck in ngspice, with the kit's typical models where it has devices."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = Path(deck).read_text().partition("\n")
    header = ""
    if models:
        header = "".join(f".lib {MODELS}/models/corner{name}.lib {section}\n"
                         for name, section in (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ")))
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(done.stdout)
    if done.returncode or ERROR.search(done.stdout) or FAILED.search(done.stdout):
        raise RuntimeError(f"ngspice failed on {Path(deck).name}: see {folder / 'run.log'}")
    return done.stdout
