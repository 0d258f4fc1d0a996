Power-down: vbc's release coupled into out
==========================================

Symptom
-------
With the switch cells and the bias block extracted, the powerdown bench at tt read pd_out_tail as 1.648 us
against 1 us (work-tree `signoff run signoff/mendac.toml` of commit 1008d5d, 2026-12-21). out had fallen below
20 nA within 50 ns of pd, but 1.648 us after pd it carried a spike of 21.7 nA, just over the row's 0.1 LSB.

Cause
-----
The spike came when the vbc delay ended: vbcg fell, and xclbc (W 1 um, L 0.15 um) pulled vbc from 0.43 V to
vdda in about 50 ns. The edge coupled through the cascodes' gates into the cell lines, which sit on the dump
node with no current in power-down, and from the lines into out through the extracted switch cells. The
schematic switches carried less of that coupling.

Fix
---
xclbc is weak (W 0.42 um, L 0.5 um), because nothing needs vbc at vdda quickly once the delay has ended. In a
copy of the work tree the powerdown bench then gave 0.049 us at tt and 0.061 us at ss_cold, and the planted
fault vbc_clamp_on_enable still pumped a unit mid node 249 mV above vdda at tt (`signoff sim` of the powerdown
bench).
