Bench run time
==============

The first linearity sweep took 128 s for one sample at tt, and 6 min for the ten samples of a corner, while a
wake transient of 15 us took 8 min (`signoff sim` at tt, schematic). The figures below come from the same decks
run by hand with ngspice's `rusage`. Both would have put CI far over its 30 minutes.

- The DC sweep spent most of its time reordering the sparse matrix at every point. KLU
  (``.options klu``) halves the sweep to about 50 s. Tighter tolerances do not change the point count, and a
  reltol of 1e-4 and 1e-5 gave the same currents to the last digit.
- A pulse clock sets four breakpoints a cycle, and after each one ngspice restarts with tiny steps, which
  gave about 50 points a clock cycle. A sine clock sets no breakpoints, but with a capacitor on the clock pin the
  truncation error of that capacitor still held the step near 5 ns. The clock pin now has its source resistance
  and no capacitor, because it feeds only the logic model. The first 6 us of the function bench then took 19 s
  in place of 64 s.
- The first code stimulus split one PWL level into bits with floor(), so a 1 ns ramp from 255 to 0 passed
  through every code between and toggled the bits many times. Each bit now has a PWL source of its own.
