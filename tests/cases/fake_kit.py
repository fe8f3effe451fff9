from pathlib import Path

RUNNER = """import shutil
import sys
from pathlib import Path

run_dir = Path(next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("--run_dir=")))
report = {report!r}
if report:
    shutil.copy(report, run_dir / "fake_antenna.lyrdb")
print("fake run_drc.py")
sys.exit({status})
"""


def make(root, status, report=None):
    """A kit folder under root whose run_drc.py exits with status, after copying report into the run folder."""
    drc = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    (drc / "rule_decks").mkdir(parents=True)
    (drc / "rule_decks" / "antenna.drc").write_text("")
    (drc / "run_drc.py").write_text(RUNNER.format(report=str(report) if report else "", status=status))
    return root
