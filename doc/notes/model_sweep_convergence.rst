Model bench convergence
=======================

The first `make spread` stopped because tt sample 4 of the model bench failed at code 39 of its sweep: dynamic
and true gmin stepping, source stepping and the transient operating point all failed, with a singular matrix at
vbc. In signoff's HSPICE compatibility every .dc point is solved from scratch, and the bench stepped gmin down
in factors of 1000, as the linearity deck does. The three samples of the model row in CI had converged.

Run again by hand on that netlist and seed, code 39 converged with factors of 100 and of 10, and a sample that
converges at 100 takes about 190 s in place of about 540 s. A factor of 100 in its turn failed at code 55 of tt
seed 1, and in `make spread` three of eight samples were still in their first sweep at 100 after 17 minutes,
because a code that fails costs minutes: ngspice tries dynamic and true gmin stepping, source stepping and a
transient operating point before it gives up (400 s for code 55 of seed 1). No single factor converged every
point that was tried.

The bench now starts with a factor of 1000, which converged every code of the three tt samples in CI, and keeps
100 and 10 in reserve. A sweep that stops at a code goes on from that code in a new ngspice run of the same
netlist and seed, so the mismatch draws are the same, with the next factor, and a factor that failed is tried
last from then on. The cell currents are taken again whole with the next factor if they fail.
tests/test_model.py holds the stitching to the codes. On tt seed 1, a sweep stitched from 55 codes at 100 and the
rest at 1000 gave the same DNL and INL, to six digits, as the sweep at 1000 alone.

The linearity deck keeps its factor of 1000 and has converged at every fixed seed of CI, but it can fail in the
same way on another seed.

The second `make spread` ran beside a CI run, with about 15 runs on 8 cores. Sample 7's sweep had not finished
when the bench's 30 minutes ran out, and signoff stopped it. Its cell currents had been taken before the sweep,
so tools/spread.py now takes the unit sigma from every sample that took its cell currents, records the runs that
failed, and can read the samples of the last run again (`--no-sim`), which doc/spread.rst shows.

The sweeps now step from each code to the next, so the gmin factors above are only tried at the first code and
where a step fails (sweep_convergence.rst).
