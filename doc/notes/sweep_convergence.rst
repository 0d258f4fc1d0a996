Sweep convergence
=================

The static sweeps (benches/linearity.sp and the transistor decks of benches/model.py) now solve each code from
the solution at the code before. Only the first code, and a code whose step from the one before fails, is
solved from scratch by gmin stepping. A linearity sample takes about 50 s in place of 140 to 470 s, with the
same currents.

Cause
-----

Plain Newton from the all-zero start does not converge on the mendac netlists. You can watch it with a
Verilog-A probe that contributes no current and prints its node voltages with ``$strobe`` at every load,
compiled with openvaf and placed on every node of the fullscale deck. In the first 100 iterations at code 255
the high-impedance nodes are thrown to kilovolts and back: the delay node ndl to -5.1 kV, the inner node na of
the vbp stack to +5.1 kV, the dummy unit mid nodes to 60 V. vdda itself is pulled to 0.47 V through its 1 Ohm,
which disturbs every other node again.

The bias block alone, with ideal pd_a and kick, fails in the same way. Removing its devices one at a time while
the failure stays leaves seven, and with iref from an ideal source, five: the PMOS of the pd_a inverter (xipd_p)
that drives pdb, the kick reference's long NMOS (xmnk) and lvt cascode (xmck), the switch xswk and the PMOS
diode xmpkr. In that deck pdb settles after five iterations, and then nk0, the node between xmnk and xmck,
runs a cycle of period 5 through -18.4, -0.10, 0.22, 10.6 and -1.4 V, with nk1 and nkp following, for as
many iterations as allowed (20,000 tried). Nearly the same cycle, through -18.5, -0.10, 0.23, 11.6 and -1.5 V,
is what stops the code-to-code steps described below. These names are those of the bias block before the
fail-safe enable (doc/notes/logic_supply_absent.rst). In the present block pdb is en_i, driven from pd_i, and the
kick reference is unchanged, and its operating point still needs gmin stepping.

.. list-table::
   :header-rows: 1

   * - Change to the five-transistor deck
     - Plain Newton
   * - none
     - cycles
   * - ``.nodeset`` on pdb at 1.8 V or 0 V
     - converges
   * - ``.nodeset`` on pdb at 0.9 V or 2.5 V
     - cycles
   * - ``.nodeset`` on nk0 (0.16 V) or nk1 (0.65 V)
     - converges
   * - ``.options nodedamping=1``
     - converges, 22 iterations
   * - nfet_01v8 in place of the lvt cascode
     - converges
   * - ideal 1 uA sink in place of xmnk and xmck
     - converges
   * - 1 MOhm in place of the PMOS diode
     - converges
   * - 1 MOhm to 100 GOhm across xswk
     - cycles
   * - gshunt from 1e-12 to 1e-8 S
     - cycles
   * - rbodymod = 0 in a copy of the kit's models
     - cycles

The failure is therefore neither a node without a DC path, nor the body network, nor the B-source decoder
(absent from the bias deck), nor the extraction (the bias block is a schematic). It is the Newton iteration of
the kit's BSIM4 model, with its voltage limiting, falling into a cycle on stacked devices whose inner node is
set by a small current. Node damping, which cures the reduced deck, does not cure the whole netlist, where the
steering gates reach -72 kV in the second iteration and damping then walks them back 10% at a time.

In HSPICE compatibility (``ngbehavior=hsa`` in signoff's .spiceinit) ngspice calls its full operating point
procedure at every point of a .dc sweep, from scratch, instead of stepping from the point before. Every code
then needed gmin stepping, about 280 Newton iterations at 6 ms each.

Fix
---

ngspice takes its compatibility flags from ``ngbehavior`` whenever it reads a file, and the kit's models are
read once, when the netlist is. After the netlist is read, the decks clear the variable and source
benches/include/compatibility.cmd, a command script with nothing in it, before their first .dc:

.. code-block:: text

   unset ngbehavior
   source benches/include/compatibility.cmd
   dc vcode 0 255 1

The sweep then steps from the code before. ngspice's device predictor extrapolates each transistor's voltages
from the two codes before, which is 1.8 V off for a line that toggled at the last code, so a step can swing
the lines and supplies and pass through the nk0 cycle before it settles. ``itl2=400`` gives a step that much
room. A step that still fails falls back to the old path, gmin stepping from scratch in factors of 1000
(``noopiter gminfactor=1000``). The first code is solved the same way, after up to 400 iterations of plain
Newton, which converge in a few samples. In benches/model.py the cell
currents (benches/model/cells.ctl) and the code sweep do the same, and the fallback to gmin factors of 100 and
10 is kept.

tests/test_sweep_continuation.py runs a diode sweep in HSPICE compatibility and checks that every point goes
to gmin stepping without the two lines and none with them. tools/compare_sweeps.py compares two sweep files
code by code.

Results
-------

The two CI samples (``--samples 2``, signoff's seed) agree with the gmin sweep at every code.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Largest current difference
     - Largest DNL difference
     - Largest INL difference
   * - tt 1
     - 0.20 pA (code 178)
     - 9.8e-7 LSB
     - 9.8e-7 LSB
   * - tt 2
     - 0.02 pA (code 186)
     - 1.1e-7 LSB
     - 8.9e-8 LSB
   * - ss_cold 1
     - 0.47 pA (code 88)
     - 2.4e-6 LSB
     - 2.4e-6 LSB
   * - ss_cold 2
     - 0.06 pA (code 88)
     - 2.8e-7 LSB
     - 2.7e-7 LSB

Sixteen samples at ss_cold with seed 7 converged, with 0 to 4 codes falling back to gmin stepping, and so did
the model bench on four samples at tt with seed 7 (model_agree 0.00042 to 0.00046 LSB). On the first two of
those, the model bench's transistor sweep agrees with the gmin sweep within 0.007 pA and its cell currents
within 0.022 pA.

After the fail-safe enable changed the bias block and the switches, the same held-out run was made again on the
merged design (``signoff sim signoff/mendac.toml linearity --corner ss_cold --samples 16 --seed 7 -j 4``, 2026-12-20
17:29, beside the model run below). Every sample converged, 0 to 5 codes fell back to gmin stepping, and a sample
took 46 to 75 s. DNL was 0.105 to 0.292 LSB and INL 0.130 to 0.348 LSB, so the binding rows held, but sample 10
missed the 0.25 LSB stretch row (0.292 LSB), which gates nothing. The model bench at tt on CI's seed
(``signoff sim signoff/mendac.toml model --corner tt -j 3``) converged on its three samples, with 3 to 23 codes
falling back, in 131 to 278 s a sample, and model_agree was 0.00043 to 0.00044 LSB.

Benchmark records
-----------------

All runs are on the 8-core machine shared with two other jobs, from the worktree root. The time of a linearity
sample is from its deck being written to its linearity.dat being written, so it includes reading the netlist
(about 6 s). The time of a model sample is from its header to its command log.

.. list-table::
   :header-rows: 1

   * - Date (UTC)
     - Command
     - Seconds a sample
   * - 2026-12-20 15:26
     - ``signoff sim signoff/mendac.toml linearity --corner tt --samples 2``, gmin sweep
     - 473, 310
   * - 2026-12-20 15:52
     - ``signoff sim signoff/mendac.toml linearity --corner ss_cold --samples 2 -j 2``, gmin sweep
     - 210, 138
   * - 2026-12-20 17:05
     - ``signoff sim signoff/mendac.toml model --corner tt --samples 2 --seed 7 -j 2``, gmin sweep
     - 724, 1061
   * - 2026-12-20 16:58
     - ``signoff sim signoff/mendac.toml linearity --corner tt --samples 2 -j 2``
     - 58, 56
   * - 2026-12-20 17:04
     - ``signoff sim signoff/mendac.toml linearity --corner ss_cold --samples 2 -j 2``
     - 47, 44
   * - 2026-12-20 16:59
     - ``signoff sim signoff/mendac.toml linearity --corner ss_cold --samples 16 --seed 7 -j 3``
     - 43 to 60, mean 52
   * - 2026-12-20 16:55
     - ``signoff sim signoff/mendac.toml model --corner tt --samples 4 --seed 7 -j 3``
     - 81 to 124

Methods that were tried
-----------------------

.. list-table::
   :header-rows: 1

   * - Method
     - Result
   * - .dc in HSPICE compatibility, gmin stepping at every code (the old decks)
     - 280 iterations a code, 140 to 470 s a sample
   * - ``alter`` and ``op`` at each code in a .control loop
     - every ``op`` starts from scratch, also with the flags cleared: 286 iterations a code
   * - ``.nodeset`` on all 505 nodes at the solution of code 255
     - plain Newton converges, but the switch nodes change with the code; on the bias nodes alone it cycles
   * - transient that steps the code
     - about 4 s a code, for code 1 to settle into 2 pF
   * - .dc with the flags cleared, ``itl2`` at its default of 50
     - 1 to 5 codes fall back at ss_cold, but 57 on one model sample (300 s)
   * - the same, each code solved twice (codes k and k + 0.5) to blunt the predictor
     - halves the iterations on that model sample, doubles them on a good one
   * - the same, ``itl2`` of 100, 150, 200 and 400 on that model sample
     - 52, 6, 34 and 2 codes fall back; 400 is kept

Full-scale decks
----------------

benches/fullscale.sp and benches/array_fullscale.sp had a .op card and a ``run`` in .control, so batch mode solved
the point twice and printed every device's parameters, 24 MB of log. They now run ``op`` once in .control and
print ifs_ua alone (a 600-byte log), with the same figure to eleven digits at tt, ss_cold, ss_hot and ff_hot.
Their operating point still needs gmin stepping, for the cause above.

The transient operating point that ngspice falls back to when gmin and source stepping are disabled is not a
DC solution. It stops after 10 us, while the slow nodes are still moving (pdb 0.4 uV above vdda in the reduced
bias deck, where the DC solution has it at vdda exactly), so it reads off the gmin answer: 0.3 nA at code 255
of the nominal tt netlist, and 7 to 18 nA in earlier runs.

The 68 dummy mid nodes, which only off devices touch, are among the nodes that Newton throws to tens of volts,
but tying them to vdda leaves the cycle in the bias block, so plain Newton still fails.
