import os
import shutil
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
target = next(line.split()[1] for line in deck.splitlines() if line.startswith("wrdata "))
print("Circuit: fake")
if os.environ.get("FAKE_NGSPICE_DATA"):
    shutil.copy(os.environ["FAKE_NGSPICE_DATA"], target)
if os.environ.get("FAKE_NGSPICE_SAY"):
    print(os.environ["FAKE_NGSPICE_SAY"])
if os.environ.get("FAKE_NGSPICE_USAGE"):
    print(Path(os.environ["FAKE_NGSPICE_USAGE"]).read_text(), end="")
sys.exit(int(os.environ.get("FAKE_NGSPICE_EXIT", "0")))
