Full scale moved with vbp through the x8 leg
============================================

Symptom
-------
Full scale at code 255 was 50.36 uA at ss_cold and 51.53 uA at ff_hot (fullscale bench, schematic, CI run of
2026-12-19). The review of the first cut measured a sigma of about 0.29 uA over the ten mismatch samples at
ss_cold, which left 0.03 uA of margin to the 49.47 uA limit at three sigma.

Cause
-----
The x8 leg's drain is vbp, which sits 0.17 V below the 1 uA diode at ss_cold (0.47 against 0.63 V) and 0.20 V
above it at ff_hot (0.77 against 0.57 V). At L = 16 um that moves the 1:8 ratio by about 1%. The 10 MOhm source
of iref adds 0.35% either way, because the diode sits 35 mV above or below 0.60 V.

Fix
---
The reference diode and the x8 leg each carry an nfet_01v8_lvt (W 16, L 1) on top that shares their gate, so
both drains sit at dref, 0.15 to 0.18 V, whatever vbp does. The kick reference leg has the same cascode, because
its current went up by about 8% once the reference diode's drain dropped, and the kick then overshot by 33 LSB.

The cascodes add channel charge that reaches the 1 uA node at wake, and with the kick's higher current the wake
bench at tt gave 33 LSB of error at the end of the kick and a wake of 2.57 us. The cascode on the kick reference
brought the error to 26 LSB, and 37 kick sinks in place of 40, set in the wake bench at the four corners, leave
-6 LSB (ss_cold) to +19 LSB (ss_hot) at the end of the kick and a wake of 1.5 to 2.6 us on the extracted array
(``signoff sim signoff/mendac.toml wake --corner CORNER``). An lvt dummy for the cascodes' charge was tried and
left out, because it made the wake slower at ss_cold and ss_hot.

After the fix the fullscale bench gives 50.78 uA at ss_cold and 51.11 uA at ff_hot, and the ten samples at
ss_cold span 50.53 to 51.03 uA with a sigma of 0.16 uA (``signoff sim signoff/mendac.toml linearity --corner
ss_cold``, schematic array). The sigma fell by half because the leg's drain no longer follows vbp's own
mismatch. The remaining offset is the 10 MOhm source. The project row full_scale_mismatch holds every sample of
the linearity run at every corner.
