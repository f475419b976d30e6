# ==============================================================================
# test_commit_set.py  Splicing a model bench set into the committed one
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks"))

import commit_set  # noqa: E402

BANNER = ("# ==============================================================================\n"
          "# model_tt.toml  Loop model parameters from block runs\n"
          "# ==============================================================================")

WRITTEN = f"""{BANNER}

corner = "tt"

# new dac
[dac]
codes = [0, 127]

# written receiver
[receiver]
extremes = "not measured"

# written trim
[trim]
duty_pct = [0]
"""

COMMITTED = f"""{BANNER}

# old header

corner = "tt"

# old dac
[dac]
codes = [0, 64, 127]

# measured receiver
[receiver]
extremes = "measured"

# trim from the deskew bench
[trim]
duty_pct = [1]
"""


def test_splice_keeps_receiver_and_trim_and_takes_the_rest():
    text = commit_set.splice("tt", WRITTEN, COMMITTED)
    assert "# new dac\n[dac]\ncodes = [0, 127]" in text
    assert "# measured receiver\n[receiver]\nextremes = \"measured\"" in text
    assert "# trim from the deskew bench\n[trim]\nduty_pct = [1]" in text
    assert "written" not in text and "old header" not in text
    assert "signoff/lane.toml model --corner tt" in text
    assert text.startswith(BANNER)


def test_splice_needs_the_kept_sections():
    with pytest.raises(ValueError, match=r"\[trim\]"):
        commit_set.splice("tt", WRITTEN, COMMITTED.split("# trim from")[0])
