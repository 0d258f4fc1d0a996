# mendac datasheet

mendac is an 8-bit segmented current-steering DAC for SKY130, delivered as a hard macro. It sets the LED drive
reference of a photoplethysmography front end: it sources 0 to 51.0 uA in 200 nA steps into the LED driver's
diode-connected NMOS input, or 0 to 25.5 uA in 100 nA steps in its half range, which gives finer steps for dim
LEDs. It is powered down between LED pulses and wakes on a clocked sequence. Nothing is trimmed.

The four MSBs drive 15 unary cells of 16 unit sources, and the four LSBs drive binary cells of 8, 4, 2 and 1
units. The 255 units and one spare sit in a 16 by 16 array placed as a Latin square, so that linear and pure
quadratic gradients cancel in every cell. Each cell steers its current to out or to a dump clamp through a
pfet_01v8_lvt pair. A kick branch speeds up the bias lines at wake. The analog core is biased only while the
logic drives its enable high, so the macro stays powered down while the logic supply is absent or ramping. The
cells steer to dump in power-down and through the kick, so their lines reach the dump clamp's level before they
join out.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply and its ground |
| vddd | supply | Logic supply, a pin of its own so that the analog power-down current can be measured alone |
| iref | in | Reference current sourced into the pin, on in power-down |
| out | out | DAC current into the LED driver's input |
| clk | in | Clock of the register and the wake sequencer. It may stop while pd is high |
| rst_n | in | Asynchronous reset, active low, released through a two-flop synchroniser. It clears the code to 0 and selects the 51.0 uA range |
| pd | in | Power-down request, high = down. It acts at once with no clock, and its release is synchronised |
| code[7:0], load | in | Code and its write strobe, synchronous to clk |
| half_scale | in | Full-scale range, written with load: low for 51.0 uA (200 nA LSB), high for 25.5 uA (100 nA LSB). Reset selects 51.0 uA |
| ready | out | High once the output has settled after a wake |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.71 | 1.80 | 1.89 | V |
| Temperature | 0 | 27 | 70 | C |
| iref (at 0.60 V, 10 MOhm source) | | 1.00 | | uA |
| out voltage | 0.2 | | 1.0 | V |
| clk | | 10 | | MHz |
| Load on out | | nfet_01v8 diode W 10 um, L 2 um, with 2 pF | | |

## Electrical characteristics

The figures hold over the corners tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high R and C), ss_hot (ss,
1.71 V, 70 C, high R and C) and ff_hot (ff, 1.89 V, 70 C, low R and C), with vddd equal to vdda, into the load
above. Min and max are taken over those corners, and over the ten fixed-seed mismatch samples at each corner
where the row says so. Typ is tt.

The Source column says what was simulated. "Extracted" means every analog leaf block as drawn and extracted by
Magic (capacitance only): the unit-source array, the bias block, the five switch cells and the dump clamp. They
are joined by the netlist of mendac_core, which still carries estimated loads for the wires between the blocks,
and the LED load is a schematic. The logic runs in d_cosim. "Model" means the Verilog-A model or its Python
equations. The runs are:

- E: `signoff run signoff/mendac.toml` on the work tree of commit 7248d9f, 2026-12-21, verdict SIGNOFF OPEN: every
  row met but op_plain_newton_half, which stands in signoff/pending.
- A: `signoff run` of signoff/array.toml, signoff/bias.toml, signoff/switch.toml and signoff/dump.toml on the
  work tree of commit 1008d5d, each verdict SIGNOFF PASS; the bias block's row and figures again on 7248d9f.
- P: `make spread SPREAD_JOBS=2` on 2026-12-21 (doc/spread.rst): eight transistor samples of the model bench at
  tt and 2000 seeds of the model in each range. The samples ran on the schematic netlist before the bias block
  was drawn, with the x8 leg's halves and the 40-unit stack as copies made with m, which share one mismatch
  draw. The unit sigmas that the spread draws from are the array's, which that change does not move.
- D: probe decks run by hand on 2026-12-20 from copies of the op bench and of a short wake deck, recorded in
  doc/notes/operating_point.rst and doc/notes/steering_line.rst, before the half range and before the bias block
  was drawn.
- L: `make layout` on the work tree of commit 7248d9f (the scripts in layout/).
- H: `signoff sim signoff/mendac.toml` in a copy of the work tree of commit c5827af, 2026-12-21: the sequencing
  bench at the four corners, and probe decks copied from it in which vdda and vddd ramp from 0 V in 1 us with pd
  high, with every leaf block extracted, recorded in doc/notes/wake_after_power_up.rst.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Resolution | | | 8 | | bits | | |
| LSB | endpoint fit, 40 mismatch samples | 198.5 | 199.3 to 201.6 | 202.0 | nA | extracted | E |
| Full-scale current | code 255, nominal | 50.78 | 50.97 | 51.11 | uA | extracted | E |
| Full-scale current | code 255, 40 mismatch samples | 50.63 | | 51.52 | uA | extracted | E |
| Zero-scale current | code 0, 40 mismatch samples | 0.095 | 0.105 | 0.118 | nA | extracted | E |
| DNL, absolute, worst code | 40 mismatch samples | 0.065 | 0.073 to 0.234 | 0.243 | LSB | extracted | E |
| INL, absolute, worst code, endpoint fit | 40 mismatch samples | 0.088 | 0.099 to 0.294 | 0.305 | LSB | extracted | E |
| DNL, absolute, worst code | 2000 seeds, unit sigma 1.40% from 8 transistor samples | | 0.147 mean | 0.305 | LSB | model | P |
| INL, absolute, worst code | 2000 seeds, as above | | 0.197 mean | 0.440 | LSB | model | P |
| Output resistance | code 255, out 0.2 to 1.0 V | 232 (ss_hot) | | | MOhm | extracted | E |
| Output current change | code 255, out 0.2 to 1.0 V, ss_cold | | 0.015 | | LSB | extracted | E |
| Wake time to +-1 LSB | code 255, from pd falling, after 50 us of power-down | 1.54 | 1.54 | 2.84 | us | extracted | E |
| ready after pd falls | KICK_CYCLES 10, SETTLE_CYCLES 24, pd falling 4 ns before a clock edge | 3.505 | 3.505 | 3.518 | us | extracted | E |
| Output error when ready rises | code 255, after 50 us of power-down | -0.55 | -0.20 | +0.19 | LSB | extracted | E |
| Wake time to +-1 LSB | code 255, after 15 us awake and 1 us of power-down, clock running | 1.62 | 1.62 | 2.23 | us | extracted | E |
| Output error when ready rises | code 255, after 15 us awake and 1 us of power-down | -0.30 | -0.09 | +0.09 | LSB | extracted | E |
| Charge pulled from the LED node | code 255, from a settled power-down, node held at 0.81 to 0.85 V by a second 51 uA source | 0.023 | 0.035 | 0.049 | pC | extracted | E |
| Dip of the LED node | as above | 8.8 | 15.2 | 24.9 | mV | extracted | E |
| Charge pulled from the LED node | code 255, node held at 0.95 to 0.97 V by a second 102 uA source, ss_cold and ff_hot | 0.128 | | 0.130 | pC | extracted | D |
| Steering line, peak | en_a and kick 1 ns apart in either order, at a wake and at pd during the kick | 1.2 | 2.0 | 2.4 | mV | extracted | E |
| Operating points needing gmin or source stepping or a transient op | codes 0 and 255, awake and in power-down, from scratch | 0 | 0 | 0 | of 4 | extracted | E |
| Full-scale step settling to +-0.5 LSB | code 0 to 255, to the mean output 1.2 to 1.5 us after the step, which the output still approaches slowly | 109.1 | 109.1 | 133.1 | ns | extracted | E |
| Supply current of vdda | code 255 | | 64.5 | | uA | extracted | E |
| Supply current of vdda | power-down, 20 to 25 us after pd | 5.1 | 5.6 | 7.2 | nA | extracted | E |
| Supply current of vdda | vddd at 0 V, pd high | 13.1 | 14.1 | 16.5 | nA | extracted | E |
| Supply current of vdda | vddd switched off while awake, 20 us later | 5.3 | 5.8 | 7.1 | nA | extracted | E |
| Supply current of vdda, peak | vdda ramping 0 to its level in 2 us, pd high | 6.0 | 6.2 | 7.1 | uA | extracted | E |
| Output current, peak | vddd ramping 0 to its level in 10 us, pd high, code lines high | 0.096 | 0.106 | 0.119 | nA | extracted | E |
| Output current in power-down | 20 to 25 us after pd | 0.20 | 0.22 | 0.24 | nA | extracted | E |
| Output below 0.1 LSB after pd rises | code 255 | 0.047 | 0.049 | 0.067 | us | extracted | E |
| Charge into out after pd rises | code 255, to 25 us | 0.192 | 0.217 | 0.251 | pC | extracted | E |
| Peak of a unit mid node, relative to vdda | from power-down through a wake and power-down | -0.01 | +0.24 | +0.24 | mV | extracted | E |
| Bias line capacitance, larger of vbp and vbc | kick on and off | 26.2 | 26.9 | 27.7 | pF | extracted | E |
| Model INL against transistor INL | tt, 3 mismatch samples, same deck and seed | 0.00036 | | 0.00041 | LSB | model and extracted | E |
| Array area | drawn, with the dummy and substrate rings | | 0.0297 | | mm2 | layout | L |

In the half range (half_scale high) the LSB is 100 nA, and every figure in LSB is in that LSB. The linearity rows
hold over two fixed-seed mismatch samples at each corner:

| Parameter | Condition | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| LSB | endpoint fit, 8 mismatch samples | 99.54 | 99.91 to 100.81 | 100.93 | nA | extracted | E |
| Full-scale current | code 255, nominal | 25.40 | 25.49 | 25.53 | uA | extracted | E |
| Full-scale current | code 255, 8 mismatch samples | 25.38 | | 25.74 | uA | extracted | E |
| DNL, absolute, worst code | 8 mismatch samples | 0.147 | 0.166 to 0.203 | 0.212 | LSB | extracted | E |
| INL, absolute, worst code, endpoint fit | 8 mismatch samples | 0.158 | 0.179 to 0.261 | 0.273 | LSB | extracted | E |
| DNL, absolute, worst code | 2000 seeds, unit sigma 1.86% from 8 transistor samples | | 0.195 mean | 0.406 | LSB | model | P |
| INL, absolute, worst code | 2000 seeds, as above | | 0.261 mean | 0.585 | LSB | model | P |
| Output resistance | code 255, out 0.2 to 1.0 V | 1061 (ff_hot) | 1139 | | MOhm | extracted | E |
| Output current change | code 255, out 0.2 to 1.0 V | 0.0066 | 0.0070 | 0.0075 | LSB | extracted | E |
| Wake time to +-1 LSB | code 255, from pd falling, after 50 us of power-down | 2.53 | 2.53 | 3.22 | us | extracted | E |
| ready after pd falls | KICK_CYCLES_HALF 18, SETTLE_CYCLES 24, pd falling 4 ns before a clock edge | 4.305 | 4.311 | 4.321 | us | extracted | E |
| Output error when ready rises | code 255, after 50 us of power-down | -0.16 | +0.05 | +0.34 | LSB | extracted | E |
| Output error 100 ns after the kick | code 255, after 50 us of power-down | -17.9 | -8.3 | +0.23 | LSB | extracted | E |
| Wake time to +-1 LSB | code 255, after 15 us awake and 1 us of power-down, clock running | 2.54 | 2.54 | 3.20 | us | extracted | E |
| Output error when ready rises | code 255, after 15 us awake and 1 us of power-down | -0.09 | +0.05 | +0.20 | LSB | extracted | E |
| Operating points needing gmin or source stepping or a transient op | codes 0 and 255, awake and in power-down, from scratch | 0 | 0 | 1 | of 4 | extracted | E |
| Supply current of vdda | code 255, operating point | 38.7 | 38.9 | 39.1 | uA | extracted | E |
| Unit current | cells bench, nominal | 99.60 | 99.97 | 100.14 | nA | extracted | E |
| Model one-hot currents against the transistors' | tt, 3 mismatch samples, worst line | 0.00014 | | 0.00018 | nA | model and extracted | E |

The LSB, DNL and INL rows give, for Typ, the range over the samples at tt, ten in the full range and two in the
half range. The output resistance and the output current change are held at ss_cold by the specification, and
ss_hot gives the lower resistance, so the table shows that. The mid node row gives the highest probed unit mid
node against vdda. The bench starts powered down, where the mid nodes rest at vdda, so the row reads that rest
level. A figure tens of mV above it would mean that the cascodes had cut while the sources still conducted.

## Wake sequence

The sequencer in mendac_ctrl holds the analog core off until pd has been low for two clock edges, then kicks the
bias lines for KICK_CYCLES cycles, waits SETTLE_CYCLES cycles and raises ready.

| State | en_a | kick | ready | Leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | pd has been low for two synchroniser edges (reset holds OFF); half_a takes the range here only |
| KICK | 1 | 1 | 0 | KICK_CYCLES (KICK_CYCLES_HALF in the half range) have passed, or pd rises (to OFF at once) |
| SETTLE | 1 | 0 | 0 | SETTLE_CYCLES have passed, or pd rises |
| READY | 1 | 0 | 1 | pd rises |

A load updates the 19 decoded lines at the next clock edge in every state, so you can write the code while the
macro is powered down and it wakes at that code. ready rises (1 + KICK_CYCLES + SETTLE_CYCLES) clock periods
after the first clock edge that follows pd falling, so with the defaults of 10 and 24 at 10 MHz it rises 3.5 to
3.6 us after pd falls. In the half range KICK_CYCLES_HALF (18) replaces KICK_CYCLES, and ready rises 4.3 to 4.4 us
after pd falls. Every cell steers to dump through the kick, so the output stays at zero until the kick
ends and then steps to the code. Between LED pulses the macro sits in power-down for milliseconds, often with
the clock stopped, and from such a settled power-down the output is within 1 LSB of its final value 1.54 us (tt)
to 2.84 us (ss_cold) after pd falls, and within -0.55 to +0.19 LSB when ready rises. The error 100 ns after the
kick ends is -1.0 LSB (ss_cold) to +19.9 LSB (ss_hot). After 15 us awake and a power-down of 1 us, shorter than
the vbc delay, the output is within 1 LSB after 1.62 to 2.23 us and within -0.30 to +0.09 LSB when ready rises.
In the half range the output is within 1 LSB after 2.53 to 3.22 us and within -0.16 to +0.34 LSB when ready
rises, and after the short power-down within 1 LSB after 2.54 to 3.20 us and within -0.09 to +0.20 LSB (run E,
wake bench, with pd falling 4 ns before a clock edge, which gives the earliest ready).

Through the kick the cell lines charge to the dump clamp's level, which is about the level of out at the same
current, so a wake into an LED node that another source already holds near 0.81 to 0.85 V (51 uA) pulls at most
0.049 pC from it and dips it by 25 mV or less (run E, wake_led bench). The lines reach the level of the full 51 uA
at every code, so a node held higher loses more: at 0.95 to 0.97 V (102 uA) the charge is 0.128 to 0.130 pC and
the dip 50 to 71 mV at code 255 (run D). In the half range the lines reach the level of 25.5 uA, so a node held
at the 51 uA level loses 0.084 to 0.099 pC (see What is not verified).

![Wake at code 255 after 50 us of power-down, tt, every block extracted](wake_tt.png)

The plot comes from the wake bench of run E at tt, rerun with its waveforms written (`make plots`), and shows
the first wake. The output steps up when the kick ends, about 1.1 us after pd falls, as the switches turn from
dump to out. The spike there, about 1.2 mA at its peak in the plot, is the cell lines' charge at the dump
clamp's level flowing into an LED node that a driver which is off leaves near ground, and it brings that node
toward its working level.

## Full-scale ranges

half_scale is written with load, like the code. Low selects 51.0 uA (200 nA LSB), high selects 25.5 uA (100 nA
LSB), and reset selects 51.0 uA. The array, the switches and the codes are the same in both ranges: the bias
block steers half of its x8 mirror from the vbp stack to vdda, so each unit carries 100 nA in place of 200 nA,
and the kick keeps 18 of its 37 sinks, so it aims at the lower level. Half the sink current slews vbp more
slowly, so the kick lasts KICK_CYCLES_HALF (18) cycles in the half range, and ready rises (1 + KICK_CYCLES_HALF +
SETTLE_CYCLES) periods after the first edge that follows pd's fall.

The range reaches the core on half_a, which changes only at a clock edge in OFF. You can write code and range
together at any time:

| Load | Effect |
|---|---|
| In power-down | Code and range apply at the next edge, and the wake comes up at both |
| While awake, same range | The code applies at the next edge, as in one range alone |
| While awake, other range | Code and range are held together, and the output keeps the old code in the old range until pd rises and the next wake applies both |

A held load is dropped by a later load in the range in force, and by rst_n. The macro never shows a new code in
the old range, so ready high always means that the output carries the code last applied in the range last
applied.

## Power-down entry

When pd rises, en_a falls and the steering line steers every cell to dump at once, without a clock, and the
register keeps its code. vbp is clamped to vdda at once, and vbc follows through a delay of 1.3 to 1.8 us
(doc/notes/power_down_entry.rst), so the cascodes stay on until the unit sources are off and no unit's inner node
is pumped above vdda. The output current falls under 0.1 LSB within 0.07 us at every corner. In power-down the
iref diode keeps conducting the reference, which does not come from vdda, and vdda draws under 7.2 nA (run E,
powerdown bench).

## Supplies

The analog core is biased only while en_a, a line from the logic on vddd, is high. A keeper on the vdda side holds
en_a low whenever the logic does not drive it high, so with vddd at 0 V, or while vddd ramps with pd high, the core
stays powered down: vdda draws 16.5 nA at most once settled and 57 nA at its peak while vddd ramps (run E,
sequencing and powerup benches). Hold pd high until both vdda and vddd are in range. With vddd up first and pd low
the logic reaches READY before vdda is up, and a vdda that comes up later gets no kick
(doc/notes/logic_supply_absent.rst).

Before the first wake, hold pd high for at least 13 us after vdda and vddd are in range, as the sequencing bench
does. Its wake then comes within 1 LSB in 1.55 to 2.84 us, and ready rises with the output -0.56 to +0.19 LSB
off (run H). A wake released sooner after a fast supply ramp can miss the wake figures, because the ramp couples
into the 1 uA node, which relaxes with a time constant of about 1 us. Released 0.25 us after a 1 us ramp of both
supplies, the output comes within 1 LSB 5.01 to 5.77 us after pd falls, which fails the 5 us wake time, and
ready rises with it 3.9 to 6.2 LSB high. Released 1.15 us after the ramp, it comes within 1 LSB in 4.27 us at
tt, but ready rises with it 1.9 LSB high (run H, doc/notes/wake_after_power_up.rst).

The 1 uA node charges from the reference alone, so keep the reference on through the power-down before a wake.
A wake soon after the reference is turned on fails the wake time. With a reference that rises with vdda over the
same 1 us ramp and pd released 1.15 us after it, the output at tt is still at zero when ready rises (run H).

## Transfer curve

![Transfer curve, DNL and INL at tt, mismatch sample 8, every block extracted](linearity_tt.png)

The plot shows mismatch sample 8 at tt, the sample with the largest INL at tt in run E, 0.294 LSB (linearity
bench, `make plots`).

## Model

model/mendac.va is an event-free Verilog-A model of the output, which OpenVAF compiles (`make model`, into
build/model/mendac.osdi). Load it in ngspice with `pre_osdi build/model/mendac.osdi` in a `.control` section and
give it a model card, for example `.model mendac_model mendac i_th1=3.2e-6 ... gout=3.4e-9 h_th1=1.6e-6 ...`. Its
ports are vdda, vssa, out, en_a, half_a, th1 to th15 and b0 to b3.

The output current is the sum of the cell currents that the lines turn on, with the output conductance shared
among them:

    I(out) = izero + Ion * (1 - gout / Ifull * (V(out) - vref))

Ion is the sum of i_th1 to i_th15 and i_b0 to i_b3 over the cells whose line is high while en_a is high,
each weighted by a tanh of its line voltage about vline (0.9 V) with a swing of vswing (50 mV), and Ifull is the
sum of all 19. The cells that are off and the spare (i_spare) flow from vdda to vssa, as the dump does. In the
half range, with half_a high, the same equation takes a second set of parameters, h_th1 to h_th15, h_b0 to h_b3,
h_spare, h_gout and h_izero, blended in by the same tanh on half_a's voltage. The model has no dynamics, no
compliance limit and no bias current, so use it for static records within 0.2 to 1.0 V.

The model bench (`benches/model.py`) takes every parameter in one transistor deck at one seed: each cell current
with its line alone on and out forced to vref (0.8 V), izero with every line off, the spare's current through a
sense source in a copy of mendac_core, and gout from code 255 with out forced to 0.2 and 1.0 V. The same deck
then sweeps every code into the LED load, and the model is swept into the same load with those parameters. At
tt the two INL curves agree within 0.00041 LSB over three samples (row model_agree, 0.15 LSB allowed). The deck
takes the half range's cell currents, spare and output conductance again with half_a high, and the model's one-hot
currents in the half range are compared with them (row model_agree_half). The half range has no 256-code
transistor sweep in the model bench, because its linearity is judged by the linearity bench with half_a high.

The cells bench takes the same parameters at every corner on the nominal netlist (run E):

| Corner | Unit current (nA) | gout (nS) | izero at out = 0.8 V (nA) | Worst cell weight error (LSB) | Half range: unit current (nA) | Half range: gout (nS) |
|---|---|---|---|---|---|---|
| tt | 199.89 | 3.67 | 0.065 | 0.00001 | 99.97 | 0.88 |
| ss_cold | 199.14 | 3.79 | 0.059 | 0.00001 | 99.60 | 0.82 |
| ss_hot | 200.02 | 4.30 | 0.060 | 0.00001 | 100.05 | 0.94 |
| ff_hot | 200.45 | 3.57 | 0.072 | 0.00001 | 100.14 | 0.94 |

The half range's worst cell weight error is 0.00001 to 0.00002 LSB of its own LSB over the four corners. Over
the three mismatch samples of the model bench the unit sigma is 1.05 to 1.86% in the full range and 1.40 to
2.46% in the half range, and the worst cell is 0.07 to 0.12 LSB and 0.10 to 0.17 LSB from its weight.

## DNL and INL spread

`make spread` runs the model bench over eight mismatch samples at tt, pools the unary cells of each range into a
unit sigma, and draws the 255 units from it for 2000 seeds with the model's equations (run P). doc/spread.rst
records the command and the result, and these are model figures with independent units and no gradient. The
unit sigma of the eight samples is 1.40% in the full range, against the 1.5% that the unit was sized for, and
1.86% in the half range, where each unit runs at 100 nA, nearer moderate inversion. DNL and INL are in each
range's own LSB.

| Range | Figure | Worst over 2000 seeds (LSB) | Mean (LSB) | Seeds within 0.5 LSB | Seeds within 0.25 LSB |
|---|---|---|---|---|---|
| 51.0 uA | Absolute DNL, worst code | 0.305 | 0.147 | 100.00% | 98.20% |
| 51.0 uA | Absolute INL, worst code | 0.440 | 0.197 | 100.00% | 82.75% |
| 25.5 uA | Absolute DNL, worst code | 0.406 | 0.195 | 100.00% | 83.75% |
| 25.5 uA | Absolute INL, worst code | 0.585 | 0.261 | 99.05% | 49.55% |

![Worst DNL and INL over the seeds of the model](spread.png)

## Logic

mendac_ctrl is synthesisable SystemVerilog. Its testbench in Icarus compares every output with a reference model
of the sequence table over directed cases and 5000 random cycles with the range written at random, both kick
counts and the held range change among them (71258 checks, no failure), and its reset test finds no unknown
output after reset and no held load that survives it (run E, logic bench). The stock OpenROAD flow on sky130hd
places and routes it at 10 MHz in 85.6 by 85.6 um with no routing or antenna violation, and with 66.3 ns of setup
slack and 0.116 ns of hold slack at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with a
5% derate (run E, flow bench).

## Layout

![The drawn leaf blocks at one scale](blocks_layout.png)

Every analog leaf block is drawn and passes DRC in Magic and KLayout, LVS and its own row (run A):

| Block | Size (um) | Area (mm2) | LVS | Wiring | Row of its own configuration |
|---|---|---|---|---|---|
| mendac_array | 226.2 x 131.2 | 0.0297 | 648 devices, 24 ports | 9.91 pF | full scale with the rest schematic, 50.78 to 51.11 uA |
| mendac_bias | 313.2 x 128.3 | 0.0402 | 248 devices, 9 ports | 3.15 pF | full scale with the rest schematic, 50.78 to 51.11 uA (25.40 to 25.54 uA in the half range) |
| mendac_switch16, 8, 4, 2, 1 | 6.44 x 10.15 each | 0.00007 each | 12 devices, 7 ports | 12.7 to 17.9 fF | each pair's drop at its cell's current, 13.3 to 59.0 mV |
| mendac_dump | 6.76 x 7.47 | 0.00005 | 1 device, 2 ports | 2.7 fF | dump node at 51 uA, 0.815 to 0.861 V |

The leaf blocks, 19 switch cells among them, cover 0.0712 mm2 before they are assembled. The README's Layout
section describes each drawing and its matching.

![Drawn array, unit strips coloured by cell line](array_layout.png)

## What is not verified

- The leaf blocks are drawn, but the core and the macro are not assembled: mendac_core joins the extracted
  leaves with estimated loads for the wires between them, the routed logic is not merged with the analog layout,
  and there is no LEF of the macro.
- The flow's own LVS (`make lvs`) fails as installed and is not run. The kit's full KLayout deck, run once outside
  CI on the flow's GDS, found one m3.6 minimum-area error at the code[2] pin, which the flow's routing check
  does not count.
- Noise and supply rejection are not simulated yet. ngspice devices are silent in transient.
- Corners beyond the four above were run once, outside CI, at eleven crossed corners in both ranges
  (doc/crossed_corners.rst), on the netlist before the bias block, switches and dump clamp were drawn. They were
  not run again with those blocks extracted. The linearity bench was not part of those runs. Misses there are
  listed in that record.
- One operating point from scratch, code 0 awake in the half range at ss_cold, needs 188 plain Newton
  iterations, over ngspice's default limit of 100, with the bias block extracted, so it falls to gmin stepping
  (row op_plain_newton_half, in signoff/pending; doc/notes/operating_point.rst).
- In the half range the settle, skew, sequencing, power-up, supply and bias-load benches were not run, and the
  powerdown and wake_led benches ran only at the crossed corners and by hand at the four corners. The cell lines
  charge to the dump clamp's level at 25.5 uA there, so a wake into an LED node held at the 51 uA level (0.81 to
  0.85 V) pulls 0.084 to 0.099 pC and dips it by 31 to 50 mV at the four corners (wake_led bench with half_a
  high, `signoff sim` by hand on 2026-12-21 on the netlist before the blocks were drawn), and up to 0.104 pC at
  the crossed corners.
- The half range's linearity rests on two mismatch samples a corner and on the model's spread over 2000 seeds
  at the unit sigma of eight transistor samples.
- Apart from that point, the operating point converges by plain Newton at the four corners. Before the bias
  block was drawn, between the corners, at tt, ss and ff over 0 to 70 C and 1.71 to 1.89 V, it converged in
  every case in ngspice's default mode, while in the HSPICE
  compatibility mode three awake cases at ff (code 255 at 0 C and 1.80 V, code 0 at 27 C and 1.80 V, code 255
  at 70 C and 1.71 V) took 105 to 231 iterations, over ngspice's default limit of 100, and fell to gmin
  stepping (run D).
- The charge row holds for an LED node near the level that 51 uA sets. The lines can't follow a node held
  higher (run D above).
- The skew bench drives en_a and kick 1 ns apart. The skew of the drawn logic's flops is not extracted. The
  wake after a power-down that ends within a few hundred ns of the vbc delay's edge was not swept.
- The hold time before the first wake is the sequencing bench's 13 us. The shortest hold that meets the wake
  figures after a supply ramp was not searched, and the probes of a fast ramp ran only at the cases in run H.
- The sequencing bench models the logic's supply only in the buffers that drive the core: the d_cosim logic keeps
  its state while vddd is at 0 V. The power-up bench covers the enable's and the kick's flops at transistor
  level.
- The mismatch samples are ten a corner for linearity and three for the model. The spread is a model figure.
- The model has no dynamics: wake, settling and power-down come from the transistor benches only.
- No ESD, latch-up beyond the layout rules, ageing or supply noise analysis is done.
