import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "ivmon.toml").read_text())
PATCHES = [f["patch"] for f in CONFIG.get("fault", []) if "patch" in f]


def test_faults_are_entered():
    names = {f.get("name") for f in CONFIG["fault"]}
    assert {"router_net_dropped", "shadow_node_cut", "err_pin_moved", "d_clk_swap"} <= names


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    text = (ROOT / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(ROOT / patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
