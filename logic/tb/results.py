# ==============================================================================
# results.py  Per-case check lines of the logic bench
# ==============================================================================

import os
from pathlib import Path


class Case:
    """Checks of one case, printed and appended to the results file."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.failed = 0
        self.count = 0
        path = os.environ.get("LOGIC_RESULTS")
        self.path = Path(path) if path else None
        self.write(f"case {name} start")

    def write(self, line):
        self.log.info(line)
        if self.path:
            with self.path.open("a") as handle:
                handle.write(line + "\n")

    def check(self, name, passed, detail=""):
        self.count += 1
        if not passed:
            self.failed += 1
        verdict = "pass" if passed else "fail"
        self.write(f"check {self.name} {name} {verdict} {detail}".rstrip())
        return passed

    def figure(self, name, value):
        self.write(f"figure {self.name} {name} = {value}")

    def done(self):
        self.write(f"case {self.name} done checks {self.count} failed {self.failed}")
        assert self.failed == 0, f"{self.failed} of {self.count} checks failed"
