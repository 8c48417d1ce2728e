CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME, after the design bench cap_bank of the bank test cell was added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 64
     -
   * - venv, pytest from requirements.txt
     - 8
     -
   * - views, achxo build
     - 0
     -
   * - pytest, with one run of the serp_ohms bench
     - 2
     -
   * - signoff run, whole
     - 25
     - 15 for drc, lvs and pex of every cell
   * - total
     - 100
     - 88, at most 45 minutes on two cores

The whole run took 167 s of user time. The sign-off judges the ten primitive test cells and xo_amp.
amp_probe, serp_ohms and cap_bank are design benches, so ``signoff run`` does not run them.
