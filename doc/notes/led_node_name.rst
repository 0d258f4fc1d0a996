LED load on the load strobe's node
==================================

The settle bench at ss_hot on the extracted array showed the output at 1.39 V at code 0 and at 0.05 V at full
scale, while the sense source read the right current. The benches that run the logic in d_cosim (function,
wake, powerdown and settle) include both benches/include/load.inc and benches/include/cosim.inc, and each named
its node ``load``: the LED driver's diode and 2 pF on one side, the code register's load strobe with its 1 kOhm
source and 50 fF on the other. The DAC output was therefore tied to the strobe's source through 1 kOhm, pulled
up towards vddd during every strobe and held near ground otherwise, so these benches never loaded the output
with the LED driver as intended. The static benches were not affected, because they do not include cosim.inc.

The LED node is now ``led`` in load.inc, rout.sp and array_fullscale.sp. With it, the four benches at tt give
a wake of 1.27 us, settling of 112 ns and 0 function misses (``signoff sim signoff/mendac.toml BENCH --corner
tt``, extracted array). Every figure of these benches in the README now comes from runs made after the change.
