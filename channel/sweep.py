# ==============================================================================
# sweep.py  AC and pulse runs of the bare interposer
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from waveforms.measure import read_table

ROOT = Path(__file__).resolve().parents[1]
LINE = ROOT / "channel" / "interposer.sp"

# 1 V source behind 50 ohm on the victim, every other end in 50 ohm
PORTS = """\
rsource          source          victim_near     50
rload            victim_far      0               50
rneighbour_near  neighbour_near  0               50
rneighbour_far   neighbour_far   0               50
xchannel  victim_near  victim_far  neighbour_near  neighbour_far  0  interposer_bare
"""


def run(deck, folder, name):
    """Run a deck in batch mode in folder; raise RuntimeError if ngspice fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}), log in {name}.log")
    return result.stdout


def ac(folder, points, stop_hz):
    """Transfers from the source voltage, on a linear grid from 0 Hz to stop_hz.

    S21 is twice the victim entry, S31 and S41 twice the neighbour entries.
    """
    deck = f"""interposer ac sweep
.include {LINE}
vsource  source  0  dc 0 ac 1
{PORTS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {int(points)} 0 {stop_hz:.6g}
let victim_real    = real(v(victim_far))
let victim_imag    = imag(v(victim_far))
let near_real      = real(v(neighbour_near))
let near_imag      = imag(v(neighbour_near))
let far_real       = real(v(neighbour_far))
let far_imag       = imag(v(neighbour_far))
wrdata ac.txt victim_real victim_imag near_real near_imag far_real far_imag
.endc
.end
"""
    run(deck, folder, "ac")
    table = read_table(Path(folder) / "ac.txt")
    return {
        "frequency":      table["frequency"],
        "victim":         table["victim_real"] + 1j * table["victim_imag"],
        "neighbour_near": table["near_real"] + 1j * table["near_imag"],
        "neighbour_far":  table["far_real"] + 1j * table["far_imag"],
    }


def pulse(folder, knots, stop, step):
    """Transient response to a source given as (time, volts) knots."""
    source = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in knots)
    deck = f"""interposer pulse response
.include {LINE}
vsource  source  0  pwl({source})
{PORTS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata tran.txt v(source) v(victim_near) v(victim_far) v(neighbour_near) v(neighbour_far)
.endc
.end
"""
    run(deck, folder, "tran")
    return read_table(Path(folder) / "tran.txt")
