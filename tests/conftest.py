import os
import shutil
from pathlib import Path

import pytest

from ifdyn.kit import Kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def kit():
    return Kit()


def fake_kit(tmp_path, replace):
    """A kit root under tmp_path: the real kit's files by symlink, but REPLACE {kit key: text} written anew."""
    real = Kit()
    root = tmp_path / "pdk"
    for key, p in real.paths.items():
        rel = p.relative_to(real.root)
        dst = root / "ihp-sg13g2" / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if key in replace:
            if replace[key] is not None:
                dst.write_text(replace[key])
        elif p.exists():
            os.symlink(p, dst)
    return root
