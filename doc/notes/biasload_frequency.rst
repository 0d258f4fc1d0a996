Bias-line load read at one frequency
====================================

The first biasload bench read imag(Y)/omega of vbp and vbc at 10 MHz alone. At that frequency the 256 unit
gates are partly hidden behind the cascodes. vbp read 21.4 pF at ss_cold in the CI run of 2026-12-19, where
the review of the first cut read 24.3 pF at 10 kHz, so the row judged 12% less than the line carries at the
slow edges of a wake.

The bench now sweeps each line from 1 kHz to 10 MHz, ten points a decade, and takes the largest imag(Y)/omega
of the sweep. With the kick on, vbp then reads 23.3 pF at tt and 24.1 pF at ss_cold on the schematic array
(``signoff sim signoff/mendac.toml biasload --corner CORNER``), and 24.6 pF at tt on the extracted array.
