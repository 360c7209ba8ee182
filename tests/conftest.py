"""Makes the jiarect package importable from the repository root; a helper for small ngspice decks."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def printed_op(folder, name, deck):
    """Run a small operating-point deck in ngspice; every printed @m... and i(...) value, by name."""
    (folder / f"{name}.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300).stdout
    got = {}
    for line in log.splitlines():
        key, _, value = line.partition(" = ")
        if value and key.strip()[:2] in ("@m", "i("):
            got[key.strip().lower()] = float(value)
    return got
