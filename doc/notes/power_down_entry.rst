Power-down entry pumped the unit mid nodes
==========================================

Symptom
-------
With the first-cut netlists, the powerdown bench at tt (code 255, pd raised at 5 us, schematic, LED node fixed)
gives a unit mid node 566 mV above vdda, an output current that stays above 0.1 LSB for 5.7 us after pd rises,
and 2.1 pC into out after the edge (``signoff sim`` of benches/powerdown.sp on the netlists of commit 9c41ea7).

Cause
-----
pd_a drove both line clamps from one gate node. vbc carries about a fifth of vbp's load, so it reached vdda
first and cut the cascodes while the unit sources still conducted. Each mid node then charged to vdda and was
pushed further up through the source's gate overlap as vbp rose, until its junction to the well held it. The
charge left through out over several microseconds, while the LED driver may still be on.

Fix
---
- Each mendac_switch has a NAND at its input, so every cell steers to dump while pd_a is high. The register
  keeps its code, so the wake still comes up at the code loaded. Its PMOS are 0.35 um long, like the rest of the
  switch, to keep the leakage at ff_hot low.
- mendac_bias releases vbc late. A mirror of the 1 uA reference, switched in by pd_a, discharges 8 x 8 um of MIM
  from vdda, and two inverters turn that node into vbcg, which clamps vbc and opens its leg. In the powerdown
  bench vbp comes within 0.5 V of vdda 60 to 115 ns after pd rises, and vbcg falls 1.3 us (ff_hot) to 1.8 us
  (ss_cold) after it. A wake pulls the node back to vdda through a PMOS on pd_a, so both lines are released at
  once.

A detector on vbp (an lvt PMOS against a small sink) was tried first. It ordered the entry as well, but it put a
loop from vbp through vbc back to vbp, and with it the DC code sweep needed gmin stepping at every code in
signoff's HSPICE compatibility (see extracted_sweep.rst). The delay has no such loop.

After the fix the same bench at tt gives the mid node 299 mV below vdda (its active level), out under 0.1 LSB
151 ns after pd rises and 0.38 pC into out (``signoff sim signoff/mendac.toml powerdown --corner tt``,
extracted array). The project rows pd_out_tail and pd_mid_peak hold these figures at every corner, and the
planted fault tests/faults/vbc_clamp_on_enable.patch drives vbc's clamp and leg from the undelayed enable
again (pdb then, en_i since the fail-safe enable of doc/notes/logic_supply_absent.rst) to show that pd_mid_peak
catches it.

Power-down current window
-------------------------
The old window, 5 to 7 us after pd, measured mostly this tail leaving through out (4.9 of 5.2 nA in the run
above). After the fix the vdda current still falls as 1/t for tens of microseconds, because the cell lines and
the dump node discharge through the dump diode. The bench now runs to 30 us and averages from 20 to 25 us after
pd, where that tail is a few nA, and prints the current of out beside it.
