import functools
import subprocess
import sys

import pytest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "measure"))
import eq10  # noqa: E402
import signoff_run as run_check  # noqa: E402

DESIGN_BENCHES = ["xo_gm", "xo_fl", "xo_ac_shorted"]


@pytest.fixture(scope="module")
def signoff_run():
    """The folder of the last whole signoff run, which must have read the views and decks built now."""
    try:
        run_check.check(ROOT)
    except run_check.RunError as error:
        pytest.fail(str(error))
    return ROOT / run_check.RUN


@functools.cache
def simulated_design_benches():
    out = ROOT / "build" / "compare"
    done = subprocess.run(["signoff", "sim", "signoff/xo_trim.toml", *DESIGN_BENCHES, "--corner", eq10.CORNER,
                           "--samples", "0", "--at", f"vdd={eq10.SUPPLY}", "-j", "2", "--out", out],
                          cwd=ROOT, capture_output=True, text=True, timeout=1200)
    if done.returncode != 0:
        pytest.fail(f"signoff sim failed ({done.returncode}): {done.stdout[-800:]} {done.stderr[-800:]}")
    return out


@pytest.fixture(scope="module")
def design_run(signoff_run):
    """The design benches that the comparisons set against the signoff run, simulated once in a pytest
    run at the comparisons' corner and supply."""
    return simulated_design_benches()
