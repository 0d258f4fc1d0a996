Power-down leakage of the switch drivers
========================================

The first sign-off run gave a power-down current of 367 nA at ff_hot against the 200 nA of the specification
(powerdown bench, schematic). An operating point in power-down at ff_hot, from a scratch deck that feeds each block from a supply source
of its own, split it by block: the switch cells drew
336 nA, the bias 18 nA and the array 0.5 nA. In every switch cell the input inverter's PMOS (W = 0.84 um,
L = 0.15 um) is off with its gate at vdda and leaks 18 nA at ff, 1.89 V and 70 C, and the bias block's two
control inverters do the same.

Those PMOS are now 0.35 um long, which leaks under 1 pA each. The powerdown bench at ff_hot then gives 14 nA
(``signoff sim signoff/mendac.toml powerdown --corner ff_hot``, schematic). The steering switches are
pfet_01v8_lvt, which leak 255 nA per 0.42 um at zero VSG, but no vdda current reaches them in power-down,
because the unit sources above them are off.
