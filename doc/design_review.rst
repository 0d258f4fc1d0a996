Plan review of mendac
=====================

The plan was reviewed before any circuit was designed. Three reviewers who had no part in it read the
mendac specification and the plan, each hunting one kind of failure (ordinary operation, limits and mode
changes, budgets). They worked by reading and hand calculation and simulated no circuit. Their findings were
checked against the kit's model files, and the plan was fixed before design work began. No limit was eased.

The table keeps each fault with its failing case, its fix and the test or run that covers it now. A row whose
part is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - End of the kick at code 255. Kick sinks on the 1 uA reference node move their channel charge onto it
       when they open, and the x8 leg's own turn-on at pd release does the same, so vbp jumps by 10 to 80 LSB
       and needs 1.5 to 3 us to recover. Wake exceeds 5 us.
     - high
     - The kick sinks hang from their own reference chain (xmnk, xmpkr, xmpkm, xmnkd), so nothing on the
       1 uA node switches at the end of the kick. Legs open at their drains only, and one charge-cancelling
       dummy (xdmx, xdmy, S and D on pd_a) gains the channel charge that the legs lose at wake.
     - wake bench at every corner (row wake), which prints error_kick_lsb and t_wake_us; the function bench
       checks ready within 5 us and the output within 1 LSB of final when ready rises.
   * - R2
     - model_agree at tt, three samples. The kit draws mismatch per instance in netlist order, so a block
       deck and the core deck at one seed give the units different draws, and the 0.15 LSB row fails in
       about 99% of samples.
     - high
     - The model takes its per-cell currents and conductances from one-hot codes in the same deck, netlist
       and seed as the transistor sweep that it is compared with.
     - model bench (row model_agree): one transistor deck takes the cell currents and sweeps every code, at
       tt over three samples; tests/test_model.py shows that the model gives back the cell currents.
   * - R3
     - vbp during the kick with a unit of 8 um2: array gates, the 40-unit diode, a 280-unit kick diode and a
       10 pF MIM make 37 to 42 pF, over the 30 pF that the specification allows.
     - medium
     - Every device on a line counts. The kick diode is switched in through a transmission gate, clamped
       to vdda otherwise, and drawn at L = 8 um within the unit's model bin. The MIM is 3.2 pF on vbp and
       1.3 pF on vbc.
     - biasload bench (row bias_load, 30 pF with the kick on and off at every corner).
   * - R4
     - rout at ss_cold, out = 1.0 V. A pfet_01v8 switch with its threshold near 1.0 V drops 0.06 to 0.15 V,
       so the cascode leaves saturation.
     - medium
     - Switches are pfet_01v8_lvt at one current density (0.42 um of width a unit, L = 0.35 um), which
       drops a few mV.
     - rout bench (rows rout and rout_step).
   * - R5
     - full_scale at ss_cold against ff_hot. vbp moves from about 0.3 V to 0.7 V while the input diode sits
       near 0.6 V, so a short uncascoded x8 leg loses its ratio. The budget had no mismatch term.
     - medium
     - The NMOS mirror runs at L = 16 um in moderate inversion, chosen from the Early-voltage sweep of
       ``tools/gmid.py``. The mismatch spread is shown from the linearity run.
     - fullscale bench at every corner (row full_scale); ifs_ua over the mismatch samples of the linearity
       bench.
   * - R6
     - Headroom and rout at ss_hot, out = 1.0 V, where the source's vdsat rises and the cascode's gm/ID
       falls, while the locked rout rows bind ss_cold only.
     - medium
     - The unit source runs near gm/ID 8 with 0.30 to 0.35 V across it. The rout bench runs at every corner,
       and the project keeps its own row rout_ss_hot.
     - rout bench at every corner (rows rout, rout_step and rout_ss_hot).
   * - R7
     - The host stops clk between LED pulses and then raises pd. With a synchronous pd, OFF is never
       entered, and stopped during the kick both kick legs stay on.
     - medium
     - pd and rst_n set OFF asynchronously in ``mendac_ctrl``; only their release passes the synchroniser.
     - function bench: pd raised with the clock stopped (vdda current under 1 uA, pd_a high without a clock
       edge) and pd raised during the kick; logic bench in Icarus (row logic_bench), with pd during the
       kick and pd with the clock stopped among its cases.
   * - R8
     - A drawn array with two cell lines shorted. A configuration of kind models has no DRC or LVS check,
       so DNL and INL would be judged on a wrong extraction.
     - medium
     - The drawn array gets its own configuration of kind analog, ``signoff/array.toml``.
     - ``signoff run signoff/array.toml``: Magic and KLayout DRC, netgen LVS, extraction and the full-scale
       row on the extracted array, with a planted fault that shorts cell lines and is caught by LVS. Every
       bench of ``signoff/mendac.toml`` simulates the extracted array.

The landed first cut was then read as at a design review and simulated at the locked corners and at seven
crossed ones. Every binding row held on the schematic, and the review found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - pd rising at code 255. vbc clamps long before vbp, so the cascodes cut while the sources conduct, the
       unit mid nodes are pumped above vdda and about 1.5 pC reaches out over 4 us, while the LED driver may
       still be on.
     - medium
     - Every mendac_switch steers to dump while pd_a is high (en_a low since R20), through a NAND at its
       input, and the register keeps its code. vbc's clamp and leg follow pd_a late (see R14).
     - Own rows pd_out_tail (out under 0.1 LSB within 1 us) and pd_mid_peak at every corner, from the
       powerdown bench, which also prints the charge into out. With the first-cut netlists the bench gives
       5.7 us, 2.1 pC and 566 mV at tt (``doc/notes/power_down_entry.rst``).
   * - R10
     - full_scale at ss_cold with mismatch: nominal 50.36 uA, sigma 0.29 uA, so three sigma leaves 0.03 uA to
       the limit. The x8 leg's drain follows vbp, 0.17 V below the diode at ss_cold.
     - medium
     - lvt cascodes that share the gate hold the drains of the reference diode, the x8 leg and the kick
       reference at dref, and the kick has 37 sinks.
     - Own row full_scale_mismatch: linearity.ifs_ua of every sample, every corner. The fullscale bench at
       ss_cold goes from 50.36 to 50.78 uA, and the sample sigma from 0.29 to 0.16 uA
       (``doc/notes/full_scale_drain.rst``).
   * - R11
     - biasload at 10 MHz reads vbp at 21.4 pF against 24.3 pF at 10 kHz.
     - low
     - The bench sweeps 1 kHz to 10 MHz and takes the largest imag(Y)/omega.
     - biasload bench (row bias_load); ``doc/notes/biasload_frequency.rst``.
   * - R12
     - The powerdown bench's window, 5 to 7 us after pd, measured mostly the R9 tail leaving through out.
     - low
     - The window starts 20 us after pd, and the bench prints the current of out beside vdda's.
     - powerdown bench (row pd_current).
   * - R13
     - settle_stretch at ss_hot: 189 ns against 200 ns, with vbp's recovery as the tail, before the drawn
       array adds its load.
     - low (stretch)
     - None beyond R17. The settle bench prints vbp's excursion (vbp_step_mv) beside its figure.
     - settle bench on the extracted array (row settle_stretch, which gates nothing).

A later review of the amended plan, by one reviewer who had no part in it, covered power-down entry and the drawn
array. Its rows are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - pd rising at code 255, ss_hot. Equal clamps on one gate node already clamp vbp no later than vbc, yet
       vbc rises five times faster, the cascodes cut within 20 to 150 ns and the mid nodes reach vdda + 0.57 V.
     - medium
     - vbc's clamp and leg follow pd_a through a delay of 1.3 to 1.8 us (a mirror of the reference discharging
       a MIM), while vbp is within 0.5 V of vdda 60 to 115 ns after pd. A wake resets the delay and releases
       both lines at once.
     - Own row pd_mid_peak (at most vdda + 0.1 V) at every corner; the planted fault
       ``tests/faults/vbc_clamp_on_enable.patch`` drives vbc's clamp from the undelayed enable (en_i, pdb
       before R20) again and must fail that row.
   * - R15
     - Magic DRC of an array with n-taps only in a ring at its edge. LU.3 wants every p-diffusion within
       15 um of an n-tap, so most of the 256 units fail.
     - high
     - Every unit, dummies included, carries its own n-tap above its source contact, and the source keeps a
       contact of its own.
     - ``signoff run signoff/array.toml`` (drc, Magic's full rules and KLayout).
   * - R16
     - LVS of the dummy ring. A dummy drawn as the unit keeps its floating mid node, while a schematic dummy
       with every terminal on vdda is dropped, so 136 devices are unmatched.
     - medium
     - The schematic's dummy is the unit with every port on vdda (``layout/make_array.py``), drawn as the
       unit with its gates and drain tied to the vdda plate.
     - ``signoff run signoff/array.toml`` (lvs); ``layout/check_placement.py`` checks that every dummy's
       drain is on vdda.
   * - R17
     - Settling on the extracted array. About 3 fF from the cell lines to vbp uses up the margin of the
       200 ns stretch row.
     - low
     - The tracks run in met2 over a met1 plate on vdda, vbp and vbc run in li1 under it, and li1 on vdda
       covers both gates. Magic extracts 1.52 fF from the 20 lines to vbp.
     - ``signoff run signoff/array.toml`` (pex); the settle bench on the extracted array (row
       settle_stretch).
   * - R18
     - Two units of different cells swapped in the drawing. LVS sees identical units and the benches the
       same currents, so nothing fails.
     - low
     - ``layout/check_placement.py`` traces every drain of the GDS to its port and checks one unit of each
       cell in every row and column, the unit counts and the mirrored binary pairs.
     - ``tests/test_placement.py``; ``make layout``; the planted fault ``array_serpentine_rows`` in
       ``signoff/array.toml``.

The signed-off design was then read again as at a design review, tried as a new user and as a PPG chip would use
it, and the amended plan (fail-safe control, settled wake, drawn macro, sweep, noise) was reviewed by one
reviewer who had no part in it. Rows R19 to R27 keep both.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Wake at code 255 after 300 us of power-down with the clock stopped. The bench's 2 us power-down left the
       1 uA node 1.6 mV low, which hid a charge error: at ff_hot ready rose with the output 1.39 LSB off.
     - medium
     - The charge-cancelling dummy was resized from a settled power-down, to the width with the best worst
       corner, and SETTLE_CYCLES went from 20 to 24 (``doc/notes/settled_wake.rst``).
     - Wake and function benches start their first wake after 50 us of power-down with the clock stopped.
       Own row wake_ready_error (within +-1 LSB when ready rises, every corner).
   * - R20
     - vddd at 0 V with vdda up: the active-high pd_a from a buffer on vddd reads 0 V, and vdda draws
       64.4 uA.
     - medium
     - Fail-safe enable en_a with a keeper on the vdda side, kick gated by the enable, switches that steer to
       dump while en_a is low (``doc/notes/logic_supply_absent.rst``).
     - Sequencing bench at every corner, own row pd_no_logic_supply (at most 200 nA with vddd at 0 V, pd high
       and with the logic awake).
   * - R21
     - The README's ``make sim`` on a fresh clone built only the logic, every bench reported a missing GDS, and
       make exited 0 because the loop kept grep's status.
     - medium
     - ``make sim`` depends on ``all`` and runs its loop with pipefail, so a bench that gives no value fails
       it.
     - The README's two commands, run on a fresh clone before every stop (README, Running it).
   * - R22
     - Linearity and model sweeps solved every code from scratch by gmin stepping, 111 to 525 s a linearity
       sample and 673 to 765 s a model sample in CI, and one model seed failed to converge.
     - medium
     - The cause is a Newton limit cycle in the kick reference chain, which every from-scratch point meets.
       The linearity deck and the model bench clear HSPICE compatibility once the netlist is read, so each
       code steps from the one before (up to 400 iterations), and only the first code and a failed step go to
       gmin stepping (``doc/notes/sweep_convergence.rst``).
     - 16 samples at ss_cold on seed 7, which CI does not use, converged on the present design; two CI samples
       agree with the gmin sweep within 2.4e-6 LSB; ``tests/test_sweep_continuation.py``. A linearity sample
       took 53 to 99 s in CI, a model sample 147 to 299 s.
   * - R23
     - A transient that steps the code costs about 4 s a code, 18 minutes a sample.
     - high
     - No transient: the .dc sweep steps from code to code (R22), about 0.2 s a code.
     - As R22.
   * - R24
     - Wake at ff_hot after 50 us of power-down: the 1 uA node jumps +3.5 mV at release and recovers with tau
       near 1.2 us, so the tail to 1 LSB takes 2 us, not 1 us. Drawing the vbc leg as four full units would
       slow it further, and as 1 uA units would leave the sources out of saturation at ss_hot.
     - medium
     - Only the reference diode and the x8 leg are matched units in the drawn bias block (nine strips of
       mendac_bias_nunit in one row with dummies); the vbc leg and the kick reference keep their sizes beside
       the row. The repair of R19 leaves a worst wake of 2.43 us on the schematic.
     - Wake bench at every corner, which prints the node's step and time constant (iref_step_mv,
       iref_tau_us, iref_1us_mv, iref_3us_mv); own row wake_ready_error.
   * - R25
     - The 40-unit PMOS stack drawn from the array's unit cell has 40 inner nodes, while its netlist is one
       pair with m = 40, so LVS of the drawn bias block would fail.
     - medium
     - The stack's netlist is 40 instances of mendac_bias_punit with their own inner nodes, in a ring of 30
       dummies that are the same chain, as the array's ring is.
     - LVS of signoff/bias.toml (248 devices and 9 ports match); full_scale and full_scale_mismatch in
       signoff/mendac.toml with the bias block extracted.
   * - R26
     - Supply rejection (0.16 LSB over the supply range) and noise (1.7 to 2.2 nA rms from 0.1 to 10 Hz at tt)
       miss the plan's budgets, and the plan named no change.
     - medium
     - Each bench is to print the dominant paths before the design changes.
     - Not built yet: the noise and supply rejection benches come with the assembled core.
   * - R27
     - vddd up before vdda with pd low: the logic reaches READY before vdda is up, and vdda gets no kick.
     - low
     - A rule for the user: hold pd high until both supplies are in range, and for at least 13 us after
       that before the first wake, because a wake 0.25 us after a 1 us ramp misses 5 us
       (``doc/notes/wake_after_power_up.rst``).
     - The datasheet states the rule; the sequencing bench ramps vdda with pd high and wakes 13 us later.

The fail-safe control and the settled wake changed the interface between the logic and the core, so the changed
plan was reviewed before the design work by one reviewer who had no part in it. The reviewer worked the cases by
hand and with short schematic simulations of the change. Its rows follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - ready rises (1 + KICK_CYCLES + SETTLE_CYCLES) clock periods plus the time to the first edge after pd
       falls, up to one period. SETTLE_CYCLES of 38 would put ready at 5.0 us when pd falls just after an edge,
       and the wake bench, whose edge comes 4 ns after the release, can't see it.
     - medium
     - SETTLE_CYCLES is 24, so ready rises 3.5 to 3.6 us after pd falls. The bench keeps the release just
       before an edge, which gives the earliest ready and so the largest error when it rises.
     - Wake bench (rows wake and wake_ready_error); the logic bench checks its model against the counts that
       mendac_ctrl carries.
   * - R29
     - Dummies grown until the step at one corner is zero make another worse: +7% of dummy area nulls ff_hot
       but leaves ss_hot at -1.71 LSB 3.0 us after en_a rises.
     - medium
     - The dummy's width minimises the worst wake over the four corners (``doc/notes/settled_wake.rst``).
     - Wake bench at every corner (rows wake and wake_ready_error).
   * - R30
     - The plan's wake budget does not follow from its own figures: 19.6 LSB decaying with tau 1.2 us needs
       3.6 us, not 2 us, to reach 1 LSB.
     - low
     - The tail was cut at its source (R29). The worst wake is 2.43 us, and ready waits until 3.5 us.
     - Wake bench (row wake).
   * - R31
     - The interface change reaches the benches and the model: every static deck held the old power-down
       line at 0 V for an awake core, which with en_a means powered down, and the function bench, the logic
       benches and the model port tested the old polarity.
     - low
     - Every static deck and the model bench hold en_a at vddd, the function bench checks en_a low, the logic
       benches expect en_a low in reset and high outside OFF, the model's port is en_a, and the biasload bench
       keeps en_a high while it raises kick.
     - Every bench of ``signoff/mendac.toml`` at every corner; ``tests/test_model.py`` (the model gives its
       zero current with en_a low).
   * - R32
     - With the d_cosim logic, en_a's buffer input is a hard 0 during a vddd ramp, so the sequencing bench
       shows the keeper only by construction. A real flop may power up high, and the keeper holds en_a only up
       to vddd of 0.90 V (ff_hot) against a buffer whose input follows vddd.
     - low
     - The power-up bench drives en_a and kick from the kit's own reset flop (sky130_fd_sc_hd__dfrtp_1) at
       transistor level, held clear by pd, and every code line high, while vddd ramps. The flop's output stays
       under 0.37 V and en_a under 0.4 mV.
     - Power-up bench at every corner, own row pd_logic_powerup (output at most 0.1 LSB during the ramp).

Review of the half range and the operating point from scratch
-------------------------------------------------------------

The plan gained a second full-scale range of 25.5 uA, set by a core line half_a, and a target that the operating
point converges from scratch in plain Newton. One reviewer who had no part in the plan read the specification,
the amended plan and the landed netlists, worked the cases by hand and ran two short simulations. Rows R33 to
R36 are the half range, which was built after the review (doc/notes/half_range.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - Half range by opening four of the eight x8 units at their drains. The opened units sit at zero drain
       voltage through the wake and give back no charge, so the dummy is 43% too large: at ss_cold the 1 uA
       node steps -18.5 mV at release, the wake takes 6.03 us and ready rises with the output -9.4 LSB off.
     - high
     - The four units are steered from vbp to vdda, never opened, so all eight leave triode at every wake in
       both ranges. Both steering switches sit in series with the power-down switch, and the dummy is sized
       again after the operating-point fix.
     - Wake bench with half_a high at every corner, rows wake_half, wake_half_ready_error and
       wake_half_short_ready_error. The dummies set for the full range after the operating-point fix hold in
       the half range unchanged.
   * - R34
     - Half range with the kick sinks halved and a 1.0 us kick: 22.5 uA slews vbp 1.2 V through 25 pF in
       about 1.3 us, so the kick ends mid-slew and about 1.2 LSB is left when ready rises.
     - high
     - The kick's diode stays whole and its sinks halve, and a second count KICK_CYCLES_HALF (about 18) is
       selected by half_a, so ready rises at about 4.3 us.
     - Wake bench with half_a high at every corner (18 of the 37 sinks, KICK_CYCLES_HALF 18); the logic
       bench checks both counts, and the function bench measures the 18-cycle kick.
   * - R35
     - A range written while awake applies the code at once and the range only at the next wake, so the
       output shows 40.0 uA in place of 20.0 uA, with ready high, for the rest of the pulse.
     - medium
     - While awake, a load that changes the range is held whole, code and range together, until the next
       wake. A load that keeps the range applies at once.
     - Function bench (both loads while awake, with the output current checked, in both directions of the
       range), logic bench, planted logic fault ctrl_range_at_once.
   * - R36
     - CI budget: ten half-range linearity samples a corner, the half-range wake, the op bench and a model
       row add 56 to 95 CPU-minutes, 31 to 37 minutes of wall time in all.
     - medium
     - Two half-range linearity samples a corner. The half range's spread over many seeds comes from the
       model at its measured unit sigma.
     - The CI log's wall and CPU time, recorded in the README.
   * - R37
     - The datasheet and row R28 said ready rises (11 + KICK_CYCLES + SETTLE_CYCLES) periods after the first
       edge. mendac_ctrl gives (1 + KICK_CYCLES + SETTLE_CYCLES), 35 periods, which matches the measured
       3.51 us, while the written formula gives 4.5 us.
     - low
     - The formula is corrected in the datasheet, in R28 and in ``doc/notes/settled_wake.rst``.
     - Wake bench (t_ready_us against 35 periods of 100 ns plus the time to the first edge).

Review of the landed repairs, as a PPG chip would use the macro
---------------------------------------------------------------

One designer's review ran the landed design (extracted array, schematic bias, switches and dump clamp, logic in
d_cosim) through cases that the benches did not try: duty-cycled wakes with short and long power-downs, crossed
supplies, the operating point from scratch and a slow vdda ramp, and a wake into an LED driver that is already
on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - Wake at ss_hot, code 255, after 15 us awake and a power-down of 0.5 to 1.5 us with the clock running:
       ready rises with the output -1.07 to -1.19 LSB off. The vbc delay has not run out, so the vbc leg
       never opened, and the one dummy on the enable over-cancels the 1 uA node.
     - medium
     - Each leg's dummy follows its leg, the vbc leg's share (xdmc) from the delayed enable
       (``doc/notes/short_power_down.rst``).
     - Wake bench: a second wake after 1 us of power-down at every corner, own row wake_short_ready_error.
   * - R39
     - Wake at ff_hot, code 255, into an LED node held at 0.81 V by a driver that is already on: 1.21 pC
       leaves the node within 20 ns and it dips 318 mV, because the 19 lines sit at the dump node's 0.16 V in
       power-down and join out in one step.
     - medium
     - Every cell steers to dump through the kick, on a steering line made in the bias block from the enable
       and the kick on vdda, so the lines charge to the dump clamp's level before they join out.
     - wake_led bench: a wake from a settled power-down into the LED node held by a second 51 uA source at
       every corner, own row wake_led_charge (at most 0.1 pC).
   * - R40
     - Operating point from scratch at tt with gmin and source stepping off: plain Newton fails and ngspice
       falls back to a transient operating point, 0.29 uA of vdda current off the gmin-stepped answer.
     - low
     - The kick reference loses its lvt cascode, which held the limit cycle
       (``doc/notes/operating_point.rst``).
     - Op bench at every corner, codes 0 and 255, awake and in power-down, own row op_plain_newton.
   * - R41
     - A bench edited to ``tran 50n`` takes two points a period of the 10 MHz sine clock, the logic in d_cosim
       misses its edges, and the sequencer never reaches ready.
     - low
     - The benches that run the clock keep a step of at most 20 ns, with a comment where the step is set.
     - The function, wake, settle, powerdown and sequencing benches.

Review of the steering line and the split dummy
-----------------------------------------------

The steering line changes the interface between the bias block and the switches, so the changed plan (the
steering gate, its order at every transition of the sequence table, the split dummy and the new benches) went to
one reviewer who had no part in it, with the specification and nothing else. The reviewer worked the cases by
hand and with short simulations of kit devices and the kit's buf_2, and never saw the project's netlists. The
review ran while the first cut of the steering line was being simulated, and its findings were taken into the
design before the sign-off run. The rows are numbered on from R46, because R42 to R45 belong to the 10-bit
version's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R46
     - The vbc leg's dummy on ndlb: ndl falls slowly, so ndlb rises over the last 200 ns before vbcg falls,
       while the vbc leg waits for vbcg. A power-down that ends in that band fires part of the dummy without
       its leg, and in a 50 ns band more than half of it, which brings back most of the error of R38.
     - medium
     - The dummy sits on a third inverter after vbcg (vbcgb), so its edge comes after vbcg's.
     - Wake bench, second wake after 1 us of power-down (row wake_short_ready_error). The sweep of the
       power-down length across the delay's edge that the review proposed was not run.
   * - R47
     - A charge row that integrates the net current would read negative once the cells' own 51 uA flows at
       the kick's end, and an old pull of 1.2 pC would pass. Counting only the outflow over a long window
       picks up the integration's ringing at low codes.
     - medium
     - The row counts only current that flows out of the LED node, at code 255, with gear integration, from the
       release for 4 us. The circuit before the steering line reads 1.35 to 1.68 pC on it, and a
       planted fault that puts the switches back on en_a reads 1.47 to 1.86 pC in the wake_led bench (CI run of
       commit 22c369a).
     - Row wake_led_charge and the planted fault ``tests/faults/switches_on_enable.patch``.
   * - R48
     - The lines end the kick at the dump clamp's level for 51 uA at every code, so they match out only when
       out sits near that level. With the node held at 0.93 to 0.98 V by 102 uA the pull is 0.17 to 0.20 pC.
     - medium
     - No change to the circuit: a dump level that follows out needs a feedback amplifier. The limit is
       stated in the datasheet with the figures of ``doc/notes/steering_line.rst`` (0.128 to 0.130 pC at 0.95
       to 0.97 V).
     - Probe decks recorded in ``doc/notes/steering_line.rst``; not in CI.
   * - R49
     - pd or rst_n during the kick with kick's clear 300 to 500 ps ahead of en_a's: steer rises to 0.82 to
       1.55 V at ff, and the cells briefly steer to out.
     - low
     - steer's rising edge is delayed through two slow inverters and a NOR, so a pulse of a few ns can't pass,
       while its fall stays direct.
     - Skew bench at every corner (rows steer_glitch and steer_on) and the planted fault
       ``tests/faults/steer_rise_undelayed.patch``.
   * - R50
     - OFF to KICK with kick 550 to 800 ps behind en_a: steer starts to rise, and the 0.16 V lines take about
       0.5 to 0.9 pC from out at code 255. The margin rested on the delay of en_i, which the plan did not fix.
     - low
     - The same rising-edge delay as R49.
     - Skew bench at every corner (row steer_glitch).
   * - R51
     - During a vddd ramp a flop that powers up high raises en_a once vddd passes 0.87 to 1.13 V, when the
       keeper gives way, and steer then follows the code that the register powered up with.
     - low
     - No change: the flops of en_a and kick are cleared by pd, and the datasheet's rule holds pd high until
       both supplies are in range. This is not new to the steering line.
     - Power-up bench (row pd_logic_powerup), which ramps vddd with the kit's reset flops held clear by pd.
   * - R52
     - The delay node's figures in the plan and the netlist's comment did not agree: 1 uA into 100 fF falls
       1 V in 0.1 us, not in 1.3 to 1.8 us.
     - low
     - The comment now names the 1/8 mirror of the reference and the 64 um2 MIM.
     - Powerdown bench (row pd_mid_peak, with the planted fault ``tests/faults/vbc_clamp_on_enable.patch``).
