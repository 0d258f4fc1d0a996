Array: coupling from the cell lines to vbp
==========================================

The first clean drawing put 3.95 fF between the 20 cell lines and vbp in Magic's extraction (summed from
build/signoff/array/netlists/mendac_array.spice after ``signoff run signoff/array.toml --only drc,lvs,pex``),
which is more than the 3 fF that the settle_stretch row can absorb. The met1 plate covered every gate, yet
extractions of variants of the drawing with the stubs or the tracks taken out showed that most of the coupling
came from the drain stubs and the tracks over the notches, reaching the 9 um source gates sideways under the
plate's edge. Moving the vbp row line within the band below the strip changed nothing.

Both gates are now covered by li1 on vdda, joined to the source contact. The extraction then gives 1.52 fF
from the lines to vbp and 6.3 fF to vbc, for about 0.26 pF more on vbp from the li1 over the gates, well within
the 30 pF of the bias line.
