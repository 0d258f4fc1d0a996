# mendac

mendac is an 8-bit segmented current-steering DAC on SKY130, delivered as a hard macro. It sets the LED drive
reference of a wearable photoplethysmography chip: it sources 0 to 51.0 uA in 200 nA steps into the LED
driver's diode-connected NMOS input, is powered down between LED pulses, and wakes on a clocked sequence. Its
main figure is DNL within ±0.5 LSB with no trim. A second range of 0 to 25.5 uA in 100 nA steps, selected with
half_scale, gives the LED driver finer steps for dim LEDs.

The four MSBs are decoded to 15 unary cells of 16 units, and the four LSBs drive binary cells of 8, 4, 2 and 1
units, so the worst step is the carry where 15 binary units hand over to one 16-unit cell. The 255 units and
one spare sit in a 16 by 16 array placed as a Latin square, in which every cell owns one unit in each row and
each column. The 19 decoded lines come straight from flops, and every cell steers its current through a
pfet_01v8_lvt pair whose gates cross low, so the line never loses its path. At wake a kick branch adds diodes
at the same current density as the bias diode to the two bias lines for a set number of clock cycles. The core
is biased only while the logic drives its enable en_a high, and a keeper on the vdda side holds en_a low
otherwise, so a logic supply that is absent or still ramping leaves the core powered down. The switches follow
a steering line that the bias block makes from en_a and kick, so every cell steers to dump in power-down and
through the kick, and its line charges to the dump clamp's level before it joins out. In the half range the bias
block steers half of its x8 mirror to vdda, so each unit carries 100 nA, and the kick keeps half of its sinks and
runs for more cycles (doc/notes/half_range.rst).

## Block diagram

```
          iref (1 uA)            code[7:0] half_scale load pd rst_n clk
              |                                         |
        +-----v------+   vbp, vbc   +--------------+  +-v-----------------+
        | mendac_bias|------------->| mendac_array |  | mendac_ctrl (SV)  |
        | 1:8 mirror |   en_a, kick,| 16x16 units  |  | register, decode, |
        | kick, clamp|<-----+ half_a| + dummy ring |  | wake sequencer    |
        +-----+------+      |       +------+-------+  +--+----------------+
              | steer       |         19 cell lines      | th[15:1] b[3:0]
              |             |       +------v-------+     | en_a kick half_a ready
              +-------------+------>| 19 x         |<----+
                                    | mendac_switch|----> out (to the LED driver)
                                    +------+-------+
                                           +----> dump -> mendac_dump (diode clamp)
```

| Block | File | Contents |
|---|---|---|
| mendac_bias | spice/mendac_bias.spice | NMOS diode on iref and x8 leg into the 40-unit cascode diode (vbp), both with lvt cascodes that hold their drains at one voltage, the x8 leg's second half steered to vdda by half_a in the half range, vbc leg and diode, kick reference chain, kick diodes behind transmission gates, power-down clamps with a delay that releases vbc after vbp, charge-cancelling dummies that follow their legs, MIM on vbp and vbc, the enable's keeper, the kick's gate and the steering line. Drawn by layout/draw_bias.py from two halves, layout/bias_mirror.py and layout/bias_control.py |
| mendac_array | spice/mendac_array.spice | 255 units and the spare, each a pfet_01v8 source (W 1 um, L 9 um) and cascode of its own, the dummy ring and a substrate ring on vssa. Written by layout/make_array.py and drawn by layout/draw_array.py |
| mendac_switch16, 8, 4, 2, 1 | spice/mendac_switch.spice | one cell for each weight: lvt steering pair with low-crossing drivers (mendac_swdrive, shared by the five), and a NAND at the input that steers to dump while steer is low; the pair's width is 0.42 um a unit of the weight, written out. Drawn by layout/draw_switch.py |
| mendac_dump | spice/mendac_dump.spice | NMOS diode clamp on the dump node, sized like the LED load. Drawn by layout/draw_dump.py |
| mendac_core | spice/mendac_core.spice | analog top of the drawn blocks, with the estimated loads of the wires between them in one marked group |
| mendac_ctrl | logic/mendac_ctrl.sv | code and range register with the held range change, binary-to-thermometer decode, wake sequencer with both kick counts |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.71 to 1.89 V, and its ground |
| vddd | supply | logic supply, same range, a pin of its own so that the analog power-down current is measured alone |
| iref | in | reference current, 1.00 uA at 0.60 V from a 10 MOhm source; on in power-down |
| out | out | DAC current, 0 to 51.0 uA or 0 to 25.5 uA, into 0.2 to 1.0 V |
| clk | in | 10 MHz bench clock; may stop while pd is high |
| rst_n | in | asynchronous reset, released through the synchroniser |
| pd | in | power-down request, high = down, acting at once and released through the synchroniser |
| code[7:0], load | in | code and its write strobe, synchronous to clk |
| half_scale | in | full-scale range, written with load: low for 51.0 uA (200 nA steps), high for 25.5 uA (100 nA steps); reset selects 51.0 uA |
| ready | out | high once the output has settled after a wake |

The sequencer holds OFF (en_a low) until pd has been low for two clock edges, then asserts kick for
KICK_CYCLES (10) cycles, waits SETTLE_CYCLES (24) cycles and raises ready, (1 + KICK_CYCLES + SETTLE_CYCLES)
clock periods after the first edge that follows pd's fall, which is 3.5 to 3.6 us at 10 MHz. In the half range
KICK_CYCLES_HALF (18) takes the place of KICK_CYCLES, and ready rises 4.3 to 4.4 us after pd's fall. The output stays
at zero through the kick and steps to the code when the kick ends. A load updates the 19 lines at the next clock edge in every state, so a code written in power-down is the
one that wakes. The range line half_a changes only at a clock edge in OFF. While awake, a load that keeps the
range applies at once, and a load that changes it is held whole, code and range together, until the next wake,
so the output never shows a code in the wrong range.

Hold pd high until both vdda and vddd are in range, because with vddd up first and pd low the logic reaches READY
before vdda is up, and that vdda gets no kick. Before the first wake, hold pd high for at least 13 us after both
supplies are in range, as the sequencing bench does. A wake released sooner after a fast supply ramp can miss the
wake figures: released 0.25 us after a 1 us ramp, it fails the 5 us wake time (run H of the datasheet, Supplies).
The 1 uA node charges from the reference alone, so keep the reference on through the power-down before a wake.

When pd rises, en_a falls and the steering line steers every cell to dump at once, so the output stops within a
few hundred nanoseconds while the register keeps its code. vbp is clamped to vdda at once, and vbc follows through a delay of 1.3 to
1.8 us, so the cascodes stay on until the unit sources are off and no unit's inner node is pumped above vdda. A
wake releases both lines together.

## Results

The figures below come from `signoff run signoff/mendac.toml` on the work tree of commit 7248d9f on 2026-12-21
(run E of the datasheet), whose verdict was SIGNOFF OPEN with one row pending. In that run every analog leaf
block is the extracted layout (Magic, capacitance only): the array, the bias block, the five switch cells and
the dump clamp. mendac_core joins them with the estimated loads of the wires between them, the LED load is a
schematic, and the logic runs in d_cosim. The model_agree row compares the Verilog-A model with those
transistors, and the logic and flow rows come from Icarus and the OpenROAD flow.
doc/datasheet.md is the user's guide to the macro, with every figure, its source and its run.
The worst corner is the worst over tt, ss_cold, ss_hot and ff_hot, and a row that binds one corner shows only
that corner.

| Row | Limit | At tt | Worst over corners | Bench |
|---|---|---|---|---|
| function_tt | 0 checks missed | 0 | (tt only) | function |
| function | 0 checks missed | 0 | 0 at every corner | function |
| dnl | ±0.5 LSB | 0.073 to 0.234 LSB over 10 samples | 0.243 LSB, ss_cold sample 4 | linearity |
| inl | ±1.0 LSB | 0.099 to 0.294 LSB over 10 samples | 0.305 LSB, ss_cold sample 8 | linearity |
| dnl_stretch (stretch) | ±0.25 LSB | 0.234 LSB | 0.243 LSB, ss_cold sample 4 | linearity |
| full_scale | 49.47 to 52.53 uA | 50.97 uA | 50.78 uA (ss_cold) to 51.11 uA (ff_hot) | fullscale |
| full_scale_mismatch (own row) | 49.47 to 52.53 uA | 50.83 to 51.41 uA | 50.63 uA (ss_cold sample 5) to 51.52 uA (ff_hot sample 8) | linearity |
| rout_step | 0.25 LSB at ss_cold | | 0.015 LSB | rout |
| rout | 18 MOhm at ss_cold | | 264 MOhm | rout |
| rout_ss_hot (own row) | 18 MOhm at ss_hot | | 232 MOhm | rout |
| wake | 5 us | 1.54 us | 2.84 us (ss_cold) | wake |
| wake_ready_error (own row) | ±1 LSB | -0.20 LSB | -0.55 LSB (ss_hot) to +0.19 LSB (ff_hot) | wake |
| wake_short_ready_error (own row) | ±1 LSB | -0.09 LSB | -0.30 LSB (ss_hot) to +0.09 LSB (ff_hot) | wake |
| wake_led_charge (own row) | 0.1 pC | 0.035 pC | 0.049 pC (ff_hot) | wake_led |
| pd_current | 200 nA at ff_hot | | 7.2 nA | powerdown |
| pd_out_tail (own row) | 1 us | 0.049 us | 0.067 us (ss_cold) | powerdown |
| pd_mid_peak (own row) | vdda + 100 mV | vdda + 0.24 mV | vdda + 0.24 mV (tt) | powerdown |
| pd_no_logic_supply (own row) | 200 nA | 14.1 nA | 16.5 nA (ff_hot) | sequencing |
| pd_logic_powerup (own row) | 20 nA | 0.11 nA | 0.12 nA (ff_hot) | powerup |
| steer_glitch (own row) | 0.3 V | 2.0 mV | 2.4 mV (ff_hot) | skew |
| steer_wake_glitch (own row) | 0.3 V | 1.0 mV | 1.2 mV (ss_hot) | skew_wake |
| steer_on (own row) | at least 1.5 V | 1.80 V | 1.71 V (ss_cold, ss_hot) | skew_wake |
| op_plain_newton (own row) | 0 points | 0 | 0 at every corner | op |
| supply | 130 uA at tt | 64.5 uA | (tt only) | supply |
| settle_stretch (stretch), to the mean output 1.2 to 1.5 us after the step, which the output still approaches slowly | 200 ns | 109 ns | 133 ns (ss_hot) | settle |
| bias_load (own row) | 30 pF | 26.9 pF | 27.7 pF (ss_cold) | biasload |
| model_agree | 0.15 LSB at tt | 0.00036 to 0.00041 LSB over 3 samples | (tt only) | model |
| cell_weight (own row) | 0.5 LSB | 0.00001 LSB | 0.00001 LSB | cells |
| logic_bench | 0 checks failed | 0 | (one run) | logic |
| logic_reset | 0 unknown outputs | 0 | (one run) | logic |
| flow_setup | 0 ns | 66.25 ns | slow and fast libraries, 5% derate | flow |
| flow_hold | 0 ns | 0.116 ns | slow and fast libraries, 5% derate | flow |
| flow_violations | 0 | 0 | (one run) | flow |

The half range has rows of its own, each held to the specification's figure in its 100 nA LSB, and judged in
the same run:

| Row | Limit | At tt | Worst over corners | Bench |
|---|---|---|---|---|
| full_scale_half | 24.735 to 26.265 uA | 25.49 uA | 25.40 uA (ss_cold) to 25.54 uA (ff_hot) | fullscale |
| full_scale_mismatch_half | 24.735 to 26.265 uA | 25.48 to 25.71 uA | 25.38 uA (ss_cold sample 1) to 25.74 uA (ff_hot sample 2) | linearity |
| dnl_half | ±0.5 LSB | 0.166 to 0.203 LSB over 2 samples | 0.212 LSB, ss_cold sample 2 | linearity |
| inl_half | ±1.0 LSB | 0.179 to 0.261 LSB over 2 samples | 0.273 LSB, ss_cold sample 2 | linearity |
| rout_step_half | 0.25 LSB | 0.0070 LSB | 0.0075 LSB (ss_hot) | rout |
| wake_half | 5 us | 2.53 us | 3.22 us (ss_cold) | wake |
| wake_half_ready_error | ±1 LSB | +0.05 LSB | -0.16 LSB (ss_cold) to +0.34 LSB (ff_hot) | wake |
| wake_half_short_ready_error | ±1 LSB | +0.05 LSB | -0.09 LSB (ss_cold) to +0.20 LSB (ff_hot) | wake |
| op_plain_newton_half (pending) | 0 points | 0 | 1 point at ss_cold (code 0, awake): missed, in signoff/pending | op |
| cell_weight_half | 0.5 LSB | 0.00001 LSB | 0.00002 LSB | cells |
| model_agree_half | 1 nA at tt | 0.00014 to 0.00018 nA over 3 samples | (tt only) | model |

The linearity rows hold over ten fixed-seed mismatch samples at each corner. `signoff sim signoff/mendac.toml
linearity --corner tt` repeats the ten samples at tt. The plot shows the transfer curve, DNL and INL of sample
8, the one with the largest INL at tt (`make plots` draws it from that run's sweep). The kit draws mismatch per
instance in netlist order, and the drawn bias block has every unit of its row and stack as an instance of its
own, so every unit drew again: the samples differ from those of earlier runs, and the worst DNL moved from 0.196
to 0.243 LSB with no change to the array. The half range's linearity rows hold over two samples a corner, and its
spread over 2000 seeds is a model figure: worst DNL 0.406 LSB and worst INL 0.585 LSB at a unit sigma of 1.86%
(doc/spread.rst, `make spread` on 2026-12-21, before the blocks were drawn).

The wake bench starts from 50 us of power-down with the clock stopped, so its first wake is one between LED
pulses (doc/notes/settled_wake.rst). After 15 us awake it powers down for 1 us with the clock running and
wakes again, which the vbc leg's own dummy keeps within 0.31 LSB when ready rises
(doc/notes/short_power_down.rst). With half_a high the same bench wakes with the 18-cycle kick, and both wakes
are within 0.34 LSB when ready rises (doc/notes/half_range.rst). The wake_led bench wakes from a settled
power-down into an LED node that a second 51 uA source holds at its working voltage, and the steering line keeps
the charge pulled from it at 0.049 pC or less, against 1.35 to 1.68 pC before it was added
(doc/notes/steering_line.rst). A node held higher, at 0.95 to 0.97 V, loses 0.13 pC (run D of the datasheet,
before the blocks were drawn), which the datasheet states as a limit. The skew and skew_wake benches drive en_a
and kick 1 ns apart in both orders at a pd during the kick and at a wake, and steer stays within 2.4 mV of
ground. The op bench solves codes 0 and 255, awake and in power-down, from scratch by plain Newton at every
corner but one point of the half range (doc/notes/operating_point.rst). The powerdown bench starts powered down,
because the logic and Verilator start at 0 and en_a low is power-down, so the unit mid nodes rest at vdda before
the first wake, and pd_mid_peak reads that rest level. No mid node rises more than 0.24 mV above it at the
power-down entry.

The model bench takes the 19 cell currents, the spare's current and the output conductance from one transistor
deck, which then sweeps every code, and runs the Verilog-A model with them into the same load (R2 of the plan
review). Over 2000 seeds drawn from the measured unit sigma, the model's DNL and INL spread is recorded in
doc/spread.rst (`make spread`, outside CI).

Seven planted faults were caught in the same run. The bias block's three circuit faults are drawn as well as
netlisted, because the benches simulate the extracted block:

| Fault | Caught by | Figure |
|---|---|---|
| tests/faults/vbc_clamp_on_enable.patch (circuit, drawn) | pd_mid_peak | mid node 149 to 295 mV above vdda at the four corners |
| tests/faults/core_binary_lines_reversed.patch (circuit, moves the model's binary cell currents) | cell_weight | 7.0 LSB at every corner |
| tests/faults/switches_on_enable.patch (circuit) | wake_led_charge | 1.49 to 1.86 pC |
| tests/faults/steer_rise_undelayed.patch (circuit, drawn) | steer_glitch | 0.57 V at ff_hot (7 mV at the others) |
| tests/faults/range_steer_swapped.patch (circuit, drawn, the range's steering switches swapped) | full_scale_half | 50.78 to 51.11 uA with half_a high |
| tests/faults/ctrl_decode_off_by_one.patch (logic) | logic_bench | 5551 checks failed |
| tests/faults/ctrl_range_at_once.patch (logic, a range change applied at once while awake) | logic_bench | 4638 checks failed |

![Transfer curve, DNL and INL at tt, mismatch sample 8, every block extracted](doc/linearity_tt.png)

Every bench but linearity was also run once at eleven crossed corners of process, supply, temperature,
passives and a logic supply apart from vdda, in both ranges, outside CI (doc/crossed_corners.rst, 2026-12-21),
on the netlist before the bias block, switches and dump clamp were drawn. 333 of 341 row figures met their
limits there. The misses are four operating points that fell to gmin stepping, the half-range copy of the
LED-wake charge at two crossings (0.104 and 0.111 pC against 0.1 pC), and one check of the function bench at
ss_hv_cold, where the vbc delay outlasts the window of its power-down current check. The record gives each
cause. The crossings were not run again with the blocks extracted.

## Layout

Every analog leaf block is drawn, each by a short gdstk script in layout/ that places its devices from
hand-written tables and wires them in a fixed pattern, with the layers and shapes of the kit in layout/kit.py.
Each block has a configuration of kind analog in signoff/ that runs Magic's full DRC rules and the kit's KLayout
deck, LVS in netgen, extraction (capacitance only) and one row on that block alone, and signoff/mendac.toml
names each block's GDS, so every bench simulates every leaf extracted. mendac_core is still a netlist that joins
the drawn leaves, with the estimated loads of the wires between them marked in it.

| Block | Script | Size (um) | LVS | Wiring | Configuration and row |
|---|---|---|---|---|---|
| mendac_array | layout/draw_array.py | 226.2 x 131.2 | 648 devices, 24 ports | 9.91 pF | signoff/array.toml: full scale at code 255 with the rest schematic, 50.78 to 51.11 uA |
| mendac_bias | layout/draw_bias.py | 313.2 x 128.3 | 248 devices, 9 ports | 3.15 pF | signoff/bias.toml: full scale at code 255 with the rest schematic, 50.78 to 51.11 uA, and 25.40 to 25.54 uA in the half range |
| mendac_switch16, 8, 4, 2, 1 | layout/draw_switch.py | 6.44 x 10.15 each | 12 devices, 7 ports each | 12.7 to 17.9 fF | signoff/switch.toml: each pair's drop from line to out at its cell's current, 13.3 to 59.0 mV against 100 mV |
| mendac_dump | layout/draw_dump.py | 6.76 x 7.47 | 1 device, 2 ports | 2.7 fF | signoff/dump.toml: the dump node at 51 uA, 0.815 to 0.861 V within 0.2 to 1.0 V |

LVS merges parallel devices, so a block's count is of merged devices. Every row is met at tt, ss_cold and ff_hot,
and each configuration gives SIGNOFF PASS. The figures of this section come from `signoff run` of the four
configurations and `make layout` on the work trees of commits 1008d5d and, for the bias block, 7248d9f on
2026-12-21.

![The drawn leaf blocks at one scale](doc/blocks_layout.png)

### Array

layout/make_array.py writes the placement table layout/mendac_array.placement and the array netlist from it, and
the drawing script reads the same table, so the drawn slot of every unit is the one simulated. The square is an
XOR square whose rows and columns were reordered in mirrored pairs, so every cell's slots are point-symmetric
about the centre and every cell's xy moment is zero.

Each unit is drawn once and placed 324 times in one orientation: a p+ strip holding the source gate (L 9 um),
the mid node without a contact and the cascode gate (L 1 um), with an n-tap above the source contact. A met1
plate on vdda covers the unit, and li1 on vdda covers both gates. vbp and vbc run in li1 along a band below each
row of strips, under the plate. Every row carries 16 met2 tracks over the plate, one for each cell line in the
row, and each drain reaches its track through a met1 stub in a notch of the plate. The tracks end on 20 met1
trunks at the right edge, which carry the port labels. The dummy ring is the unit with its gates, drain and
source on vdda. vdda is the met1 plate with a met3 strap over every column of units. A p-tap ring on vssa, 0.5 um
outside the drawing, ties the substrate. The mid nodes of units (0, 0) and (15, 15) carry labels, so that the
powerdown bench can probe them on the extracted array.

| Figure | Value | Source |
|---|---|---|
| Worst xy moment of a cell | 0 slot^2; within the binary group b3 7.0, b2 9.0, b1 7.5, b0 and spare 2.8 | layout/make_array.py |
| vdda drop at 51 uA, fed at one corner | 12.8 uV | layout/draw_array.py, from the kit's sheet resistances |
| Coupling of the 20 cell lines | 1.52 fF to vbp, 6.3 fF to vbc | Magic extraction |

layout/check_placement.py traces every drain of the drawn GDS to its port and checks one unit of each cell in
every row and column, the unit counts and the mirrored binary pairs, because LVS and the benches can't see two
units of different cells swapped.

![Drawn array, unit strips coloured by cell line](doc/array_layout.png)

### Bias block

layout/draw_bias.py stacks two halves and joins the 12 nets that cross between them with straight met2 at fixed
x positions. The lower half (layout/bias_mirror.py) holds the matched devices. The NMOS reference diode and the
eight units of the x8 leg are nine strips of one cell (W 16 um, L 16 um source and lvt cascode, mid node without
a contact) in one row with a dummy at each end, in the order dummy, a, b, b, a, reference, a, b, b, a, dummy:
both halves of the leg and the reference share the centroid, and the half that half_a steers (b) sits at
offsets 2 and 3 while the half that stays (a) sits at 1 and 4, which splits a quadratic gradient least. Each unit
is an instance of its own in the netlist, because copies made with m share one mismatch draw. The long NMOS (the
kick reference, the vbc leg, the charge-cancelling dummies and the delay mirror) sit above the row at their own
sizes, with the leg switches. The 40-unit vbp stack is the array's own unit cell, in the array's orientation, 5
rows of 8 in a ring of 30 dummies at the right edge, where the array's bias buses will face it. Its netlist is 40
unit instances with their own inner nodes, as in the array, because LVS can't match 40 drawn inner nodes to one.

The upper half (layout/bias_control.py) holds every other device as a row of NMOS and a row of PMOS on either side
of a channel of met2 tracks, one a net, from one table of instance, size, nets and slot. The vbp kick diode is
220 fingers of W 0.89 um and L 8 um in 22 strips, and each kick sink is a W 1 um finger like the sinks' reference,
as in the schematic. The MIMs of vbp, vbc and the vbc delay sit over the transistors of this half. Both halves carry p-tap rings on
vssa and n-taps on vdda within the latch-up distance of every diffusion.

layout/check_bias_row.py traces the drain of each of the row's eleven strips in the drawn GDS and checks the
dummies at both ends, the reference in the centre and each half's centroid on the reference within 0.01 um,
because LVS sees only how many units each net has.

### Switch cells and dump clamp

The five switch cells have one height and carry vdda, vssa, steer, out and dump as met2 rails across the whole
cell at the same heights, so they abut in a row. The driver (mendac_swdrive) is drawn once and placed in each, and
the pair sits above it, the weight-16 and weight-8 pairs as fingers of 1.68 um in an ABBA order on a shared line
diffusion. d enters at the bottom edge and line leaves at the top. The dump clamp is the diode in two fingers of
5 um inside a p-tap ring.

### Planted layout faults

Three planted layout faults in tests/faults/ slip a drawing script: array_track_off_by_one (caught by LVS),
array_serpentine_rows (caught by the array's placement check) and bias_leg_one_side, which draws the x8 leg's
halves on either side of the reference (caught by the bias block's row check, while LVS and full scale pass). The
bias block's three circuit faults (range_steer_swapped, steer_rise_undelayed and vbc_clamp_on_enable) are drawn
as well as netlisted, because the benches simulate the extracted block.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. `signoff run` on each
configuration in signoff/ is the sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off.
The configurations are signoff/mendac.toml (every bench of the macro, with every leaf block extracted) and one
for each drawn block alone: signoff/array.toml, signoff/bias.toml, signoff/switch.toml and signoff/dump.toml.
The four block configurations give SIGNOFF PASS. signoff/mendac.toml gives SIGNOFF OPEN, because one row stands
in `signoff/pending`, the list of figures not yet met: op_plain_newton_half, where one operating point from
scratch (code 0, awake, half range, ss_cold) needs 188 plain Newton iterations against ngspice's 100 with the
bias block extracted (doc/notes/operating_point.rst). SIGNOFF OPEN is not signed off. CI prints the list at the
end of every run.

## Running it

On a machine with ngspice, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts under
FLOW_HOME, Magic, Netgen, KLayout, the sky130A PDK under PDK_ROOT and the `signoff` command, two commands build
everything and run the macro at typical, then run the tests and the whole sign-off:

```
python3 -m pip install numpy scipy pytest matplotlib gdstk && make sim
make check
```

`make check` is the test command that CI runs (`.ci/run`). Other targets are `make cosim` (the d_cosim model
of the logic), `make tables` (gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt in build/gmid),
`make model` (compiles model/mendac.va with OpenVAF into build/model), `make generated` (rewrites the array's
placement table and netlist and the function testbench from their scripts), `make layout` (draws every leaf
block into build/gds and checks the placement of the array and of the bias block's matched row), `make logic` (the Icarus benches), `make flow` (the OpenROAD flow of
mendac_ctrl), `make spread` (the model's DNL and INL spread, doc/spread.rst), `make plots` (the datasheet's plots
from the last sign-off run) and `make test`.
While you design, `signoff sim signoff/mendac.toml BENCH --corner tt` runs one bench at one corner.

`make sim` runs each bench of the table but model, cells, logic and flow once at tt, with no mismatch samples,
and stops with an error when a bench gives no value. Benches with half-range rows run in both ranges. On a fresh
clone of commit 7248d9f, with HOME set to an empty folder, the README's first command installed the packages,
built everything and printed every figure in 42 min 55 s on 2026-12-21, with all 28 rows that it prints met,
while run E of the datasheet shared the machine's cores. With PDK_ROOT pointing nowhere, `make sim BENCHES=op`
on that clone stopped with exit status 2. Magic, which extracts the drawn blocks, needs a HOME: with HOME unset
it stops with a segmentation fault before it reads its script, and `.ci/run` gives it a HOME of its own.

| Bench | What it does | Run time at tt |
|---|---|---|
| function | reset, code 255 loaded in power-down, a wake after 50 us of power-down with the clock stopped, 15 codes through the register, power-down with the clock stopped, power-down during the kick, a code loaded in power-down and a second wake, then a load while awake in the same range (at once) and one in the half range (held), a wake into the half range with its 18-cycle kick, and a held load back to the full range; prints errors | 450 to 574 s |
| linearity | .dc sweep of all 256 codes, each code solved from the one before, then DNL, INL and full scale by endpoint fit (benches/linearity_post.py); ten samples a corner in the full range, two in the half range | 74 to 180 s a sample (half range 72 to 108 s) |
| fullscale | code 255 into the load, in both ranges | 11 to 16 s |
| rout | code 255, LED node forced to 0.2 and 1.0 V, in both ranges | 15 to 21 s |
| wake | code 255 loaded in power-down, 50 us of power-down with the clock stopped, pd released; prints t_wake_us, the error 100 ns after the kick and when ready rises, and the 1 uA node's step and time constant (benches/wake_post.py); then after 15 us awake 1 us of power-down with the clock running and a second wake, judged alike; runs in both ranges | 243 to 436 s (half range 221 to 289 s) |
| wake_led | from a settled power-down, a wake at code 255 into the LED node held at its working voltage by a second 51 uA source; prints the charge pulled from the node and its dip | 61 to 215 s |
| powerdown | pd raised at code 255; time until out is under 0.1 LSB, charge into out, peak of two unit mid nodes, and vdda current 20 to 25 us after pd | 159 to 317 s |
| supply | vdda current at code 255 | 12 s |
| settle | 0 to 255 step through the register, settling to 0.5 LSB, and vbp's excursion | 155 to 282 s |
| biasload | largest imag(Y)/omega of vbp and vbc from 1 kHz to 10 MHz, kick on and off | 33 to 49 s |
| sequencing | vdda up with vddd at 0 V, pd high and then low; vddd ramping 10 us after vdda with pd high; a wake; vddd switched off while awake; vdda switched off and on with pd high, then a wake; prints vdda's current in each case | 399 to 549 s |
| powerup | vddd ramping with pd high, en_a and kick from the kit's reset flop at transistor level, every code line high; peak output and vdda current | 44 to 49 s |
| skew | en_a and kick falling 1 ns apart in both orders at a pd during the kick; peak of the steering line | 109 to 177 s |
| skew_wake | en_a and kick rising 1 ns apart in both orders at a wake; peak of the steering line, and its level after the kick | 100 to 130 s |
| op | operating point from scratch at codes 255 and 0, awake and in power-down, each after a reset; counts the cases that needed gmin stepping, source stepping or a transient operating point (benches/op_post.py); runs in both ranges | 23 to 31 s |
| model | one deck takes the 19 cell currents at out = 0.8 V, the spare's, the output conductance at code 255 and all 256 codes into the load; the Verilog-A model is swept into the same load with those parameters; the half range's cell currents are taken again with half_a high and compared with the model's one-hot currents; prints inl_diff_lsb and half_onehot_diff_na (benches/model.py) | 190 to 280 s a sample |
| cells | the cell currents and output conductance of the model deck alone, nominal, at every corner and in both ranges; prints each cell's error against its weight | 42 to 136 s |
| logic | Icarus: self-checking testbench of mendac_ctrl against a reference model of the sequence table, and the reset test (benches/logic.py) | 1 s |
| flow | stock OpenROAD flow of mendac_ctrl on sky130hd at 10 MHz, then OpenSTA at the slow and fast libraries with a 5% derate (flow/run_flow.py) | 213 s |
| array_fullscale | signoff/array.toml: code 255 through the extracted array alone | 7 to 8 s |
| bias_fullscale | signoff/bias.toml: code 255 through the extracted bias block alone, in both ranges | 9 to 15 s |
| switch_drop | signoff/switch.toml: each extracted switch cell at its cell's current into the LED load | 1 s |
| dump_level | signoff/dump.toml: the extracted dump clamp at 51 uA | under 1 s |

The run times are those of each run folder of the CI run of commit ca178b8, from the first to the last file
written in it, with up to eight runs side by side, over every corner, sample and range. The transient benches
take about twice as long as before the blocks were drawn. The extracted bias block holds 523 transistors, 220 of
them the kick diode's fingers and 140 the stack's 40 units and 30 dummies, where its schematic before held 89
instances, copies made with m among them. In the powerdown deck at tt one Newton iteration took 17 ms with every
block extracted against 12 ms with every block as a schematic (`signoff sim --schematic`), over the same 2300
time points. In signoff's HSPICE
compatibility a .dc sweep solves every code from scratch, which plain Newton can't do on these netlists, so the
linearity deck and the model bench clear that mode once the netlist is read and step each code from the one
before (doc/notes/sweep_convergence.rst). A linearity sample took 140 to 470 s before.

`.ci/run` on a clean clone of commit ca178b8 with HOME unset (the script gives the tools a HOME of its own) and
a copy of shared/ beside it passed in 52 min 18 s on 8 cores and 309 CPU-minutes (`/usr/bin/time`: 18232 s
user, 309 s sys), of which `make check` took 3135 s, the spec phase of signoff/mendac.toml 2227 s and its fault
phase 731 s. It gave SIGNOFF PASS for signoff/array.toml, signoff/bias.toml, signoff/switch.toml and
signoff/dump.toml, and SIGNOFF OPEN for signoff/mendac.toml (41 of 42 rows, op_plain_newton_half pending, and 7
of 7 faults), with its figures equal to those of run E in every row. This is over the 30 minutes that CI aims
at: the CI runs before the blocks were drawn took 25 to 28 minutes and 154 to 169 CPU-minutes (commits 322fac7,
59786f7 and 9b17998), and the longer transient benches above now set the time. After ca178b8 the docs and one comment of
spice/mendac_bias.spice changed, the contact-cut helper of the switch and dump scripts moved into
layout/kit.py, and the table of the bias block's crossing pins is kept once, in layout/bias_mirror.py. The
scripts draw the same shapes (a flattened XOR of all eight GDS files against the previous build is empty), and
signoff/switch.toml, signoff/dump.toml and signoff/bias.toml gave SIGNOFF PASS again.

## Design notes

doc/design_review.rst keeps the plan review and the test that covers each fault. doc/notes/ keeps a short note
on each design failure met so far, with its cause and fix.
