import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = sorted((ROOT / "layout").glob("*.py"))
KIT = "ihp-sg13g2"


def build(script, output, kit=KIT, pdk_root=None):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    environment["KLAYOUT_PATH"] = f"{pdk_root or ''}/{KIT}/libs.tech/klayout"
    return subprocess.run(["klayout", "-zz", "-rd", f"kit={kit}", "-rd", f"output={output}", "-r", str(script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_the_layout_scripts_are_found():
    assert {"jonbuf_input", "jonbuf_sum", "jonbuf_comp", "jonbuf_bias", "jonbuf_out"} <= {script.stem for script in SCRIPTS}


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: script.stem)
def test_builds_with_the_kit(script, tmp_path):
    output = tmp_path / f"{script.stem}.gds"
    result = build(script, output, pdk_root=os.environ["PDK_ROOT"])
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:4] == bytes([0, 6, 0, 2])  # GDS HEADER record


@pytest.mark.parametrize("pdk_root", [None, "missing"], ids=["unset", "wrong"])
@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: script.stem)
def test_stops_without_the_kit(script, pdk_root, tmp_path):
    output = tmp_path / f"{script.stem}.gds"
    result = build(script, output, pdk_root=pdk_root and str(tmp_path / pdk_root))
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda script: script.stem)
def test_stops_on_an_unknown_kit(script, tmp_path):
    output = tmp_path / f"{script.stem}.gds"
    result = build(script, output, kit="nokit", pdk_root=os.environ["PDK_ROOT"])
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert not output.exists()
