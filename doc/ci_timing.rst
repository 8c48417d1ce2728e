CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, with a copy of shared/ beside it, after xo_core and
its power-down bench xo_pd were added.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 88
     -
   * - venv, pytest, klayout, scipy and numpy from requirements.txt
     - 28
     -
   * - views, achxo build
     - 0
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches and one of bank_dip on the
       schematic
     - 75
     -
   * - check-layout, check-rules and check-sizing
     - 6
     -
   * - signoff run, whole: lvs 22 s, drc 95 s, pex 113 s, xo_pd at five corners 158 s and the four
       planted faults 68 s, partly side by side
     - 227
     - 15 for drc, lvs and pex of every cell, 10 for the benches of xo_core, 8 for the planted faults
   * - total
     - 425
     - 89, at most 45 minutes on two cores

The whole run took 646 s of user time, about 11 CPU-minutes. The sign-off judges the twelve
primitive test cells, xo_amp, bias, cl_bank and xo_core, runs xo_pd on the rc-extracted xo_core at
every corner, and plants four faults, each in its own copy, where it rebuilds what the fault touches
and runs only its own check. amp_probe, serp_ohms, cap_bank, bias_start and bank_dip are design
benches, so ``signoff run`` does not run them. bank_dip on the extracted cl_bank takes under 20
CPU-seconds for each corner and is run by hand.
