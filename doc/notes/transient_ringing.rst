Trapezoidal ringing in the output current
=========================================

In the first wake bench the output current alternated by about 4 LSB from one time point to the next, and
the ringing only stopped at the next breakpoint. The wake time then read 3.1 us where the settled waveform gives
1.6 us. The LED load (a diode and 2 pF fed by a current) is a stiff node on which ngspice's default
trapezoidal rule rings.

Every transient bench now runs with ``option method=gear``, which damps the ringing at no extra cost in time
points.
