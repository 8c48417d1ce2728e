CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, on a machine with no other load, after the design
bench cap_bank, the layout checks and the three planted layout faults were added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 62
     -
   * - venv, pytest and klayout from requirements.txt
     - 10
     -
   * - views, achxo build
     - 0
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches
     - 25
     -
   * - check-layout and check-rules on every built cell
     - 2
     -
   * - signoff run, whole, with the three planted faults
     - 46
     - 15 for drc, lvs and pex of every cell, 8 for the planted faults
   * - total
     - 145
     - 89, at most 45 minutes on two cores

The whole run took 219 s of user time. The sign-off judges the twelve primitive test cells and xo_amp,
and plants three faults, each in its own copy, where it rebuilds the views and runs only its own
check. amp_probe, serp_ohms and cap_bank are design benches, so ``signoff run`` does not run them.
