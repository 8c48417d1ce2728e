CI timing
=========

The plan keeps the CI budget in CPU-minutes, so that it holds on two cores as well as on eight. This
record is renewed whenever a bench is added. The figures below come from ``taskset -c 0,1 .ci/run``
on a fresh clone with an empty HOME and CI=true, with a copy of shared/ beside it, at commit cbe952a,
which added the f_L comparison with the crystal in place and the shunt option of xo_ac.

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
     - 45
     -
   * - cargo build and views, achxo build
     - 1
     -
   * - pytest, with one run each of the serp_ohms and cap_bank benches, one of bank_dip on the
       schematic, and the eq. 10, switch-loss and f_L comparisons on the extracted xo_core
     - 262
     -
   * - check-layout, check-rules and check-sizing
     - 6
     -
   * - signoff run, whole: lvs 58 s, drc 70 s and pex 87 s, partly side by side, then the rows 1284 s
       and the six planted faults 272 s
     - 1558
     - 15 for drc, lvs and pex, 10 for the benches of xo_core at the corners, 15 for mismatch, 8 for
       the planted faults
   * - total
     - 1960
     - 89, at most 45 minutes on two cores

The whole run took 3,457 s of user time, about 58 CPU-minutes, and 33 minutes on two cores. Most of
it is the rows of xo_core. xo_ac runs 16 codes at five corners and two supplies, and at 40 mismatch
samples at each of tt, ss_hot and ss_cold, 130 runs of about 20 CPU-seconds each. xo_trim runs 32 AC
analyses at each corner. The planted faults inverter_narrow and cl_unit_shorted simulate their rows
again in their own copies. amp_probe, serp_ohms, cap_bank, bias_start, bank_dip, xo_gm,
xo_ac_shorted and xo_fl are design benches, so ``signoff run`` does not run them. pytest runs xo_gm,
xo_ac_shorted and xo_fl, with xo_ac and xo_trim at tt, for the three comparisons.

Against the first timing with the oscillator benches, at commit 15002f7 (1,581 s), pytest grew by
217 s with the three comparisons, and the rows by about 100 s. The machine was also running the long
mismatch run on its other six cores during this run, so memory and cache were shared.

A second run of the same kind at commit b84ebd7, which changed only tests and documents, took 1,513 s
and 2,682 s of user time, about 45 CPU-minutes. Its stages took 65 s for cargo test, 26 s for the venv,
169 s for pytest, 4 s for the three checks and 1,248 s for signoff run, of which the rows took 941 s
and the planted faults 306 s. The long mismatch run had ended before it, and the layout runs of the
logic gates shared the other cores during its first 15 minutes. The two commits run the same
simulations, so the difference comes from the load on the machine's other cores.
