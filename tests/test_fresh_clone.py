import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]


# THE README'S FIRST COMMAND ON A FRESH CLONE
# The committed repository is cloned into a temporary folder and `make` runs there with an empty HOME, as a new user
# would run it; its build/ is the clone's, inside that folder. The Python that runs these tests (the venv's under make
# test) comes first on PATH.
def test_make_on_fresh_clone_prints_function_figures(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home), PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    # The outer make's flags (a jobserver, -n, -k) must not reach the clone's make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    missing = [tool for tool in ("git", "make", "signoff") if not shutil.which(tool, path=environment["PATH"])]
    assert not missing, f"missing tools: {' '.join(missing)}"

    clone = tmp_path / "clone"
    cloned = subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert cloned.returncode == 0, f"git clone exited {cloned.returncode}:\n{cloned.stderr}"
    assert not (clone / "build").exists()
    run = subprocess.run(["make"], cwd=clone, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=1800)
    tail = "\n".join(run.stdout.splitlines()[-40:])
    assert run.returncode == 0, f"make exited {run.returncode}:\n{tail}"
    assert re.search(r"^function tt: .*\berror_mv=\S", run.stdout, re.MULTILINE), f"no figures of the function bench:\n{tail}"
    assert re.search(r"^row function_typical, ", run.stdout, re.MULTILINE), f"no row function_typical:\n{tail}"
    drawn = sorted(script.stem for script in (clone / "layout").glob("*.tcl"))
    assert drawn, "no drawn cell in layout/"
    for cell in drawn:
        assert (clone / f"build/layout/{cell}.mag").is_file(), f"no layout of {cell} in the clone's build/"
