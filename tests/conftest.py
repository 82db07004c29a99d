import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in ("bench", "tools"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.insert(0, str(ROOT))


# An empty kit under PDK_ROOT, outside signoff
@pytest.fixture
def kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    model = root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    model.parent.mkdir(parents=True)
    model.write_bytes(b"")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root
