"""Make targets in a fresh clone."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(folder, target, home):
    """Commands that `make -n TARGET` prints in `folder`, one a line."""
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(["make", "-n", target], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_lock_draws_the_pump_first(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    clone = tmp_path / "clone"

    # Clone the committed project
    print(f"cloning {ROOT} into {clone}")
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], env=dict(os.environ, HOME=str(home)),
                   check=True, timeout=120)

    # Find the pump's drawing and the lock bench in the dry run
    lines = dry_run(clone, "lock", home)
    print("\n".join(lines))
    drawn = [index for index, line in enumerate(lines) if line.startswith("magic ") and "layout/cp.tcl" in line]
    simulated = [index for index, line in enumerate(lines)
                 if "signoff sim signoff/tulsyn.toml lock " in line]
    assert drawn, "make lock does not draw the pump"
    assert simulated, "make lock does not run the lock bench"
    assert drawn[0] < simulated[0], "make lock runs the lock bench before it draws the pump"

    # Keep the plot out of the committed documents
    assert not any("doc/" in line for line in lines), "make lock writes into doc/"
