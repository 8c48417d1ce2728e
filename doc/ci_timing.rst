CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, with a copy of shared/ beside it, at the commit that
added the benches xo_ac, xo_supply and xo_trim of xo_core and the planted faults cl_unit_shorted and
inverter_narrow.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time on two cores (s)
     - Budget in the plan (CPU-minutes)
   * - install
     - 0
     - 8, with cargo build, unit tests and pytest
   * - cargo test, with the release build and the crate downloads
     - 85
     -
   * - venv, pytest, klayout, scipy and numpy from requirements.txt
     - 28
     -
   * - views, achxo build
     - 0
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches and one of bank_dip on the
       schematic
     - 45
     -
   * - check-layout, check-rules and check-sizing
     - 8
     -
   * - signoff run, whole: lvs 49 s, drc 76 s and pex 78 s, partly side by side, then the rows 1185 s
       and the six planted faults 227 s
     - 1414
     - 15 for drc, lvs and pex, 10 for the benches of xo_core at the corners, 15 for mismatch, 8 for
       the planted faults
   * - total
     - 1581
     - 89, at most 45 minutes on two cores

The whole run took 2,959 s of user time, about 49 CPU-minutes, and 26 minutes on two cores. Most of
it is the rows of xo_core. xo_ac runs 16 codes at five corners and two supplies, and at 40 mismatch
samples at each of tt, ss_hot and ss_cold, 130 runs of about 20 CPU-seconds each. xo_trim runs 32 AC
analyses at each corner. The planted faults inverter_narrow and cl_unit_shorted simulate their rows
again in their own copies. amp_probe, serp_ohms, cap_bank, bias_start and bank_dip are design
benches, so ``signoff run`` does not run them.

Two comparisons were added to pytest after this run, each with one ``signoff sim``. The eq. 10
comparison runs xo_ac, xo_trim and xo_gm at tt on one core, which took 1.5 minutes when it was
written, and the switch-loss comparison runs xo_ac_shorted at ss_hot, which took 26 s.
