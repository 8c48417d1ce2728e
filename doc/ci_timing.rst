CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, with a copy of shared/ beside it, after the load bank
cl_bank and its design bench bank_dip were added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 76
     -
   * - venv, pytest and klayout from requirements.txt
     - 22
     -
   * - views, achxo build
     - 0
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches and one of bank_dip on the
       schematic
     - 64
     -
   * - check-layout, check-rules and check-sizing
     - 2
     -
   * - signoff run, whole, with the four planted faults
     - 102
     - 15 for drc, lvs and pex of every cell, 8 for the planted faults
   * - total
     - 266
     - 89, at most 45 minutes on two cores

The whole run took 379 s of user time. The sign-off judges the twelve primitive test cells, xo_amp
and cl_bank, and plants four faults, each in its own copy, where it rebuilds the views and runs only
its own check. amp_probe, serp_ohms, cap_bank and bank_dip are design benches, so ``signoff run``
does not run them. bank_dip on the extracted cl_bank takes about 3.5 CPU-minutes for each corner and
is run by hand.
