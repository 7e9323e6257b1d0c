"""The quad's collector routes, measured in the written GDS (layout/routes.py)."""
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLIP = ROOT / "tests" / "faults" / "quad_route_slip.patch"


def klayout_env():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    return dict(os.environ, KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")


def draw_and_measure(folder):
    """Draw the core in folder and measure its routes; return (exit code, output)."""
    env = klayout_env()
    print(f"drawing the core in {folder}")
    drawn = subprocess.run(["klayout", "-zz", "-r", "layout/core.py"], cwd=folder, env=env,
                           capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    print("measuring the collector routes")
    measured = subprocess.run(["klayout", "-zz", "-r", "layout/routes.py"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=600)
    return measured.returncode, measured.stdout + measured.stderr


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    return tmp_path


def test_slip_fails(copy):
    applied = subprocess.run(["patch", "-p1", "-i", str(SLIP)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = draw_and_measure(copy)
    assert code != 0
    assert "XP differ" in output


def test_missing_layout_fails(copy):
    env = klayout_env()
    result = subprocess.run(["klayout", "-zz", "-r", "layout/routes.py"], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "no layout" in result.stdout + result.stderr
