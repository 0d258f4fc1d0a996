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
     - Not built yet: the model and its bench stand in ``signoff/pending``.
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
       edge) and pd raised during the kick. The logic's own bench is not built yet (``signoff/pending``).
   * - R8
     - A drawn array with two cell lines shorted. A configuration of kind models has no DRC or LVS check,
       so DNL and INL would be judged on a wrong extraction.
     - medium
     - The drawn array gets its own configuration of kind analog, ``signoff/array.toml``.
     - Not built yet: the array layout, its configuration and its planted fault stand in
       ``signoff/pending``.
