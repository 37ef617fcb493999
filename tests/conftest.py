from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# views that make writes before the tests run
BUILT = [ROOT / "build/extracted/nb_inv_1.spice", ROOT / "build/extracted/nb_fa_glbb_1.spice",
         ROOT / "build/annotated/nb_fa_glbb_1.spice", ROOT / "build/gds/nb_fa_glbb_1.gds"]


@pytest.fixture
def built():
    missing = [path for path in BUILT if not path.exists()]
    if missing:
        pytest.fail(f"{missing[0]}: missing, run make first")
