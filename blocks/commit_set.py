# ==============================================================================
# commit_set.py  Committed parameter set from a model bench set
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402

# The receiver extremes come from a run of their own, and the trim table from
# the deskew bench, so both are kept from the committed set.
KEPT = ("receiver", "trim")
BANNER = "# ====="


def blocks(text):
    return text.strip("\n").split("\n\n")


def section(block):
    found = re.search(r"^\[(\w+)\]", block, re.M)
    return found.group(1) if found else None


def blob(path):
    return subprocess.check_output(["git", "hash-object", str(ROOT / path)], text=True).strip()[:12]


def header(corner):
    return (f"# Written by the model bench, benches/lane.py --stop-at-model run by signoff sim\n"
            f"# signoff/lane.toml model --corner {corner}, from schematic block runs of\n"
            f"# circuits/deskew_line.sp (git blob {blob('circuits/deskew_line.sp')}) and "
            f"circuits/common_line.sp\n"
            f"# (git blob {blob('circuits/common_line.sp')}). The [receiver] section is the "
            f"receiver extremes run\n"
            f"# of the set before, because the receiver and its load have not changed.\n"
            f"# Spliced by python3 blocks/commit_set.py.")


def splice(corner, written, committed):
    kept = {section(block): block for block in blocks(committed) if section(block) in KEPT}
    missing = [name for name in KEPT if name not in kept]
    if missing:
        raise ValueError(f"the committed set has no [{'], ['.join(missing)}] section")
    out = []
    for block in blocks(written):
        name = section(block)
        if block.startswith(BANNER):
            out += [block, header(corner)]
        elif name in KEPT:
            out.append(kept[name])
        else:
            out.append(block)
    return "\n\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="splice a model bench set into tests/cases")
    parser.add_argument("corner")
    parser.add_argument("written", help="model_<corner>.toml written by the model bench")
    args = parser.parse_args()
    target = parameters.CASES / f"model_{args.corner}.toml"
    text = splice(args.corner, Path(args.written).read_text(), target.read_text())
    trial = target.with_suffix(".new")
    trial.write_text(text)
    try:
        parameters.load(trial)
    except parameters.ParameterError as error:
        trial.unlink()
        sys.exit(f"commit_set: the spliced set does not load: {error}")
    trial.replace(target)


if __name__ == "__main__":
    main()
