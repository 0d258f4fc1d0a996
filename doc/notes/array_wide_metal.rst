Array: drain stubs too close to the wide vdda plate
===================================================

The vdda plate of the array is one met1 sheet, and each unit's drain stub leaves through a notch in it. The first
drawings failed Magic's full rules twice (``signoff run signoff/array.toml --only drc,lvs,pex``), while KLayout's
deck passed the first one.

- 480 errors of met1.3a, one under every notch. The strip of plate that closes a notch at its foot is
  narrower than 3 um, so it is not wide metal itself, but Magic marks the 0.28 um of it next to the wide plate
  on each side as a halo, and two halos must be 0.28 um apart unless they touch. In a notch 0.825 um wide they
  were 0.265 um apart. The notch is now 0.86 um wide.
- 2 errors of met1.3b (and m1.3ab in KLayout) at the top of the first row, once each dummy's notch was
  filled with met1 to tie its drain. The filled notch of the dummy above made the strip above the highest stub
  part of the wide plate, and the stub ended only 0.15 um from it. A dummy now ties its drain with a stub of
  the unit's own width down to the notch's foot, so every notch keeps its shape, and the strip above each notch
  stays narrow metal.

After both changes Magic and KLayout find no violation in the array.
