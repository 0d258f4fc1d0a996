Half range
==========

Design
------
half_a selects a full scale of 25.5 uA. The x8 leg of mendac_bias is split into two halves of four units, each
with its own lvt cascode and power-down switch. The second half reaches vbp through xsh8f in the full range and
vdda through xsh8h in the half range, so 4 uA flows into the 40-unit stack and every array unit carries 100 nA.
The lvt cascodes hold both halves' drains at dref, so the few mV across the second half's extra switch do not
reach the mirror, and every switch of the leg is 2 um wide. half_a is gated by the raw enable, as kick is, so
the steering has settled before en_i closes the power-down switches, and a floating half_a draws nothing in
power-down.

The steered half is never opened. Both halves therefore leave triode at every wake in either range and return
the same channel charge to the 1 uA node, and the dummies set for the full range stay balanced. Opening four
units at their drains instead would leave them at zero drain voltage through the wake, and the dummy would
over-cancel the node by 43% (review row R33: -18.5 mV at release, a 6.0 us wake and -9.4 LSB when ready rises
at ss_cold).

The kick diode stays whole and its sinks halve, from 37 to 18 (xmnks; the other 19, xmnkf, are cut by halfg),
so the diode aims at 100 nA a unit. Half the sink current slews vbp more slowly, so the logic holds the kick
for KICK_CYCLES_HALF (18) cycles in place of KICK_CYCLES (10), and ready rises (1 + 18 + 24) periods, 4.3 us,
after the first edge that follows pd's fall.

Kick length
-----------
A static deck (en_a and kick from sources, code 255, 50 us of power-down, 18 sinks) set the kick at 1.8 us on
2026-12-21, schematic bias with the extracted array:

========  ====================  ===============  ==================
Corner    Error at kick end     Error at 4.2 us  Wake to 1 LSB
========  ====================  ===============  ==================
tt        -8.2 LSB              +0.04 LSB        2.25 us
ss_cold   -16.0 LSB             -0.13 LSB        3.00 us
ss_hot    -0.7 LSB              -0.01 LSB        3.03 us
ff_hot    -2.0 LSB              +0.26 LSB        2.97 us
========  ====================  ===============  ==================

The times count from en_a's rise, 0.1 to 0.2 us after pd's fall. The kick-end residual stays inside the 25 LSB
that the wake budget allows, and the tail has decayed under 0.3 LSB by the time ready rises.

Wake with the logic
-------------------
The wake bench with half_a high (``signoff sim signoff/mendac.toml wake --at half=1`` at the four corners,
2026-12-21, same netlist) gave a wake of 2.37 to 3.15 us and an error of -0.13 to +0.27 LSB when ready rose
after 50 us of power-down, and -0.05 to +0.17 LSB after 15 us awake and 1 us of power-down. The full range on
the same netlist was unchanged within 0.05 us and 0.02 LSB. The rows wake_half, wake_half_ready_error and
wake_half_short_ready_error hold these at every corner.

Range changes
-------------
half_a changes only at a clock edge that keeps the sequencer in OFF, so the bias never switches range while
awake. A load while awake that changes the range is held, code and range together, until the next such edge,
which the wake synchroniser always gives before en_a rises. A load that keeps the range applies at once and
drops any held load. The function bench loads code 64 in the full range while awake (at once), then code 200
in the half range (held, the output stays at code 64), wakes into 20.0 uA with an 18-cycle kick, then holds a
load of code 255 in the full range to the end of the bench, with the output at 20.0 uA and half_a high.

Operating point
---------------
The first cut gave the first half a 1 um switch, the on-resistance of the second half's pair in series. The
sign-off run of that netlist (``signoff run signoff/mendac.toml`` in the work tree, 2026-12-21) failed one row:
at ss_cold, code 255 awake, plain Newton from scratch ran out of its 100 iterations and fell to gmin stepping
(op_plain_newton, 1 point). The iteration counts of the op bench's eight cases (four corners, two ranges) were:

===================================  =========================================
First half's switch                  Newton iterations, code 255 awake
===================================  =========================================
1 um                                 31 to 69, and over 100 at ss_cold (full range)
2 um, the same as the others         29 to 52 (full range), 36 to 53 (half range)
2 um with a second 2 um in series    31 to 65 (full range), 41 to 95 (half range)
===================================  =========================================

The count moves by tens of iterations with any small change of the netlist, so the 2 um switch was taken as the
plainest circuit whose eight cases all stay well under the limit. The iteration counts come from copies of the
op deck with ``rusage totiter`` after each op. At the crossed corners, run the same way, four of the 88 cases
still fall to gmin stepping (doc/crossed_corners.rst), as some did in ngspice's HSPICE compatibility between the
corners before the half range (doc/notes/operating_point.rst).
