# The README's commands on a fresh clone

`make sim`, the README's command for the main job, stopped at once on a fresh clone, because it
simulated the drawn core from `build/layout/core.gds`, which only `make layout` wrote.

Cause: the simulating targets named neither the layout nor the Python packages that the
measurement code imports among their prerequisites.

Fix: every target that simulates depends on `layout` and on `deps`, which installs numpy, scipy
and pytest when they are missing. Both orders were run on fresh clones of main with an empty HOME:

| clone | order | result |
|---|---|---|
| commit 08a8a5e, a copy of the shared folder beside it | `make sim`, then `bash .ci/run` | both exit 0, CI wall time 476 s |
| commit f787841, nothing beside it | `bash .ci/run`, then `make sim` | both exit 0, CI wall time 446 s |

`make sim` took 9 s in each, including the layout. Each CI run ended SIGNOFF PASS for the core
and SIGNOFF OPEN for temvor, with 259 tests passed.
