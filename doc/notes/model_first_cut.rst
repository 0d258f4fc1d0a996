Model first cut
===============

The first run of the model bench (tt, sample 1, by hand with the sign-off header) gave a unit sigma of 0.091%,
sixteen times below the 1.5% that the unit was sized for. The bench divided the relative spread of the 16-unit
cells by four, where a cell of 16 independent units spreads four times less than one unit, so the unit's
spread is the cell's times four. It now multiplies, and the same run reads 1.46%.

The same run showed that the model's output conductance had the wrong sign. The bench takes gout as the current
at 0.2 V less the current at 1.0 V over 0.8 V, which is positive for a current source, while the model added
gout times (V(out) - vref), so its current rose with the output voltage. INL agreement did not show it (0.0018
LSB either way), because the LED load moves out by only about 0.5 V over the codes and 3.3 nS of output
conductance carries 1.7 nA there. The model now subtracts the term, and tests/test_model.py holds the model and
its Python equations to a current that falls by gout for every volt above vref.
