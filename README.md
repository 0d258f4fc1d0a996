# mendac

mendac is an 8-bit segmented current-steering DAC on SKY130, delivered as a hard macro. It sets the LED drive
reference of a wearable photoplethysmography chip: it sources 0 to 51.0 uA in 200 nA steps into the LED
driver's diode-connected NMOS input, is powered down between LED pulses, and wakes on a clocked sequence. Its
main figure is DNL within ±0.5 LSB with no trim.

The four MSBs are decoded to 15 unary cells of 16 units, and the four LSBs drive binary cells of 8, 4, 2 and 1
units, so the worst step is the carry where 15 binary units hand over to one 16-unit cell. The 255 units and
one spare sit in a 16 by 16 array placed as a Latin square, in which every cell owns one unit in each row and
each column. The 19 decoded lines come straight from flops, and every cell steers its current through a
pfet_01v8_lvt pair whose gates cross low, so the line never loses its path. At wake a kick branch adds diodes
at the same current density as the bias diode to the two bias lines for a set number of clock cycles.

## Block diagram

```
          iref (1 uA)                       code[7:0] load pd rst_n clk
              |                                         |
        +-----v------+   vbp, vbc   +--------------+  +-v-----------------+
        | mendac_bias|------------->| mendac_array |  | mendac_ctrl (SV)  |
        | 1:8 mirror |   pd_a, kick | 16x16 units  |  | register, decode, |
        | kick, clamp|<-----+       | + dummy ring |  | wake sequencer    |
        +------------+      |       +------+-------+  +--+----------------+
                            |         19 cell lines      | th[15:1] b[3:0]
                            |       +------v-------+     | pd_a kick ready
                            +-------| 19 x         |<----+
                                    | mendac_switch|----> out (to the LED driver)
                                    +------+-------+
                                           +----> dump -> mendac_dump (diode clamp)
```

| Block | File | Contents |
|---|---|---|
| mendac_bias | spice/mendac_bias.spice | NMOS diode on iref, x8 leg into the 40-unit cascode diode (vbp), vbc leg and diode, kick reference chain, kick diodes behind transmission gates, power-down clamps, charge-cancelling dummy, MIM on vbp and vbc |
| mendac_array | spice/mendac_array.spice | 255 units and the spare, each a pfet_01v8 source (W 1 um, L 9 um) and cascode of its own, and the dummy ring. Written by tools/make_array.py |
| mendac_switch | spice/mendac_switch.spice | lvt steering pair with low-crossing drivers; width scales with the cell's weight |
| mendac_dump | spice/mendac_dump.spice | NMOS diode clamp on the dump node, sized like the LED load |
| mendac_core | spice/mendac_core.spice | analog top, with the estimated wire loads in one marked group |
| mendac_ctrl | logic/mendac_ctrl.sv | code register, binary-to-thermometer decode, wake sequencer |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.71 to 1.89 V, and its ground |
| vddd | supply | logic supply, same range, a pin of its own so that the analog power-down current is measured alone |
| iref | in | reference current, 1.00 uA at 0.60 V from a 10 MOhm source; on in power-down |
| out | out | DAC current, 0 to 51.0 uA, into 0.2 to 1.0 V |
| clk | in | 10 MHz bench clock; may stop while pd is high |
| rst_n | in | asynchronous reset, released through the synchroniser |
| pd | in | power-down request, high = down, acting at once and released through the synchroniser |
| code[7:0], load | in | code and its write strobe, synchronous to clk |
| ready | out | high once the output has settled after a wake |

The sequencer holds OFF (pd_a high) until pd has been low for two clock edges, then asserts kick for
KICK_CYCLES (10) cycles, waits SETTLE_CYCLES (20) cycles and raises ready. A load updates the 19 lines at the
next clock edge in every state, so a code written in power-down is the one that wakes.

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, and the
logic in d_cosim). None comes from the model or an extracted layout yet. The figures come from
`signoff run signoff/mendac.toml` in the CI run (`.ci/run` on a clean clone) of 2026-12-19, whose verdict was
OPEN. The worst corner is the worst over tt, ss_cold, ss_hot and ff_hot in that run.

| Row | Limit | At tt | Worst over corners | Bench |
|---|---|---|---|---|
| function_tt | 0 checks missed | 0 | (tt only) | function |
| function | 0 checks missed | 0 | 0 at every corner | function |
| dnl | ±0.5 LSB | 0.237 LSB (10 samples from 0.107) | 0.246 LSB, ss_cold sample 5 | linearity |
| inl | ±1.0 LSB | 0.317 LSB (10 samples from 0.171) | 0.330 LSB, ss_cold sample 6 | linearity |
| dnl_stretch (stretch) | ±0.25 LSB | 0.237 LSB | 0.246 LSB, ss_cold sample 5 | linearity |
| full_scale | 49.47 to 52.53 uA | 50.98 uA | 50.35 uA (ss_cold) to 51.53 uA (ff_hot) | fullscale |
| rout_step | 0.25 LSB at ss_cold | 0.015 LSB (1) | 0.016 LSB at ss_cold | rout |
| rout | 18 MOhm at ss_cold | 266 MOhm (1) | 261 MOhm at ss_cold | rout |
| rout_ss_hot (own row) | 18 MOhm at ss_hot | | 225 MOhm at ss_hot | rout |
| wake | 5 us | 1.63 us | 2.43 us (ss_cold) | wake |
| pd_current | 200 nA at ff_hot | 14 nA (1) | 14 nA at ff_hot | powerdown |
| supply | 130 uA at tt | 64.3 uA | (tt only) | supply |
| settle_stretch (stretch) | 200 ns | 120 ns | 189 ns (ss_hot) | settle |
| bias_load (own row) | 30 pF | 20.7 pF | 21.4 pF (ss_cold) | biasload |
| model_agree | 0.15 LSB | not built | | model |
| logic_bench, logic_reset | 0 | not built | | logic |
| flow_setup, flow_hold, flow_violations | 0 ns slack, 0 violations | not built | | flow |

(1) The row binds another corner. Its figure at tt comes from `signoff sim signoff/mendac.toml BENCH --corner tt`
on the same netlist (rout 265.6 MOhm and 0.015 LSB, power-down 14.1 nA). The wake bench at tt also gives 20 LSB of
error at the end of the kick and 0.43 LSB when ready rises.

The linearity rows hold over ten fixed-seed mismatch samples at each corner. At tt the same run gave
a worst DNL from 0.107 to 0.237 LSB and a worst INL from 0.171 to 0.317 LSB
over its ten samples, with full scale from 50.72 to 51.53 uA. `signoff sim signoff/mendac.toml linearity --corner
tt` repeats those ten samples. The plot shows DNL and INL of sample 6, the one with the largest INL at tt
(written by `tools/plot_linearity.py`).

![DNL and INL at tt, mismatch sample 6, schematic](doc/linearity_tt.png)

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. `signoff run` on each
configuration in signoff/ is the sign-off, and its last line is the verdict: only SIGNOFF PASS is signed off.
The verdict is OPEN today, because the parts listed in `signoff/pending` (the drawn array, the Verilog-A model,
the logic's own bench and flow, and the planted faults) are not built yet. CI prints that list at the end of
every run.

## Running it

On a machine with ngspice, Verilator, Yosys, the sky130A PDK under PDK_ROOT and the `signoff` command, two
commands build everything and run the macro at typical, then run the tests and the whole sign-off:

```
python3 -m pip install numpy scipy pytest matplotlib && make sim
make check
```

`make check` is the test command that CI runs (`.ci/run`). Other targets are `make cosim` (the d_cosim model
of the logic), `make tables` (gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt in build/gmid),
`make generated` (rewrites the array netlist and the function testbench from their scripts) and `make test`.
While you design, `signoff sim signoff/mendac.toml BENCH --corner tt` runs one bench at one corner.

| Bench | What it does | Run time at tt |
|---|---|---|
| function | reset, wake at code 255, 15 codes through the register, power-down with the clock stopped, power-down during the kick, a code loaded in power-down and a second wake; prints errors | 191 s |
| linearity | .dc sweep of all 256 codes, DNL and INL by endpoint fit (benches/linearity_post.py) | 60 s a sample |
| fullscale | code 255 into the load | 20 s |
| rout | code 255, load node forced to 0.2 and 1.0 V | 9 s |
| wake | code 255 loaded in power-down, pd released; prints t_wake_us and the error at the end of the kick | 51 s |
| powerdown | vdda current averaged 5 to 7 us after pd rises | 58 s |
| supply | vdda current at code 255 | 8 s |
| settle | 0 to 255 step through the register, settling to 0.5 LSB | 96 s |
| biasload | small-signal capacitance of vbp and vbc, kick on and off | 15 s |

The run times were taken one bench at a time with `signoff sim ... --corner tt --samples 0` on an idle 8-core
machine. The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 14 min 21 s on 8 cores, 86
CPU-minutes in all, of which the sign-off's spec check took 777 s.

## Design notes

doc/design_review.rst keeps the plan review and the test that covers each fault. doc/notes/ keeps a short note
on each design failure met so far, with its cause and fix.
