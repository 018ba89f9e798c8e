"""ngspice runs at the project's corners, for characterisation scripts and hand runs."""

import os
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# Same corners as the locked specification table
CORNERS = {
    "tt": dict(process="tt", vdd=2.3, vddd=1.2, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=2.1, vddd=1.08, temp=-40, res="wcs", cap="wcs"),
    "ff_hot": dict(process="ff", vdd=2.5, vddd=1.32, temp=105, res="bcs", cap="bcs"),
}

# Crossings of process and temperature outside the locked corners, at the low supplies
CROSSINGS = {
    f"{process}_{name}": dict(process=process, vdd=2.1, vddd=1.08, temp=temp, res="typ", cap="typ")
    for process in ("sf", "fs") for name, temp in (("cold", -40), ("hot", 105))
}


def header(corner, temp=None, mismatch=False):
    """Model libraries, temperature and supply parameters of one corner."""
    spec = {**CORNERS, **CROSSINGS}[corner]
    end = "_mismatch" if mismatch else ""
    folder = MODELS / "models"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{spec['process']}{end}",
        f".lib {folder}/cornerMOShv.lib mos_{spec['process']}{end}",
        f".lib {folder}/cornerRES.lib res_{spec['res']}{end}",
        f".lib {folder}/cornerCAP.lib cap_{spec['cap']}{end}",
        # the follower's isolated well (isolbox)
        f".lib {folder}/cornerDIO.lib dio_{spec['process'] if spec['process'] in ('ss', 'ff') else 'tt'}",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd']} vddd={spec['vddd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models, one thread a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def ngspice(deck, folder, name="run", timeout=1800):
    """Run a deck text in a folder that holds its .spiceinit; return the exit code and the log text, unjudged."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return done.returncode, log


def run(deck, folder, name="run", timeout=1800):
    """Run a deck text in folder; return the log text. A non-zero exit or an error line raises."""
    folder = spiceinit(folder)
    code, log = ngspice(deck, folder, name, timeout)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {(bad or ['exit code %d' % code])[0]}")
    return log
